westwind-iq vref first: vref at 1.0 V while vdda and vddd are at 0 V

.include circuits/westwind_iq.spice

xdut vdda 0 vddd 0 vtune_in vref_in pd_in clk_in outi outq ready westwind_iq

* vdda's source is off, and stands as 1 Mohm to ground
vsupply vdda_src 0 0
rsupply vdda_src vdda 1meg
vddd vddd 0 0

* vref rises to 1.0 V, every other input is low
vref vref_src 0 pwl(0 0 1u 0 2u 1.0)
rref vref_src vref_in 100
vvtune vtune_src 0 0
rvtune vtune_src vtune_in 10k
vpd pd_src 0 0
rpd pd_src pd_in 1k
vclk clk_src 0 0
rclk clk_src clk_in 50

* loads
cloadi outi 0 1p
cloadq outq 0 1p
cready ready 0 1p

.option method=gear reltol=1e-4

.control
save v(vdda) i(vref)
tran 10n 12u
let tstop = time[length(time)-1]
if tstop < 11.9e-6
  echo "run stopped early at $&tstop"
  quit 1
end
meas tran vdda_mean avg v(vdda) from=10u to=12u
meas tran ivref_mean avg i(vref) from=10u to=12u
let vref_vdda_mv = vdda_mean*1e3
let vref_current_ua = -ivref_mean*1e6
echo "vref_vdda_mv = $&vref_vdda_mv"
echo "vref_current_ua = $&vref_current_ua"
.endc
.end
