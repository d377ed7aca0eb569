westwind-iq pd: vdda current in power-down with vtune at 0.9 V, from a transient, and with vddd absent

.include circuits/westwind_iq.spice

xdut vdda 0 vddd 0 vtune_in vref_in pd_in clk_in outi outq ready westwind_iq

vdda vdda 0 {vdd}
* vddd falls to its low end at 6 us under a high vdda, so that every control entering vdda is
* tested with a weak high, and to 0 V at 12 us, where pd is absent with it
vddd vddd 0 pwl(0 {vddd} 6u {vddd} 6.1u 1.08 12u 1.08 12.1u 0)
vref vref_src 0 1.0
rref vref_src vref_in 100
vvtune vtune_src 0 0.9
rvtune vtune_src vtune_in 10k
vpd pd_src 0 pwl(0 {vddd} 6u {vddd} 6.1u 1.08 12u 1.08 12.1u 0)
rpd pd_src pd_in 1k
* clock stops before vddd falls, as its driver would
vclk clk_src 0 pulse(0 {vddd} 50n 1n 1n 49n 100n 115)
rclk clk_src clk_in 50

cloadi outi 0 1p
cloadq outq 0 1p
cready ready 0 1p

.option method=gear reltol=1e-4

.control
save i(vdda)
tran 10n 18u
let tstop = time[length(time)-1]
if tstop < 17.9e-6
  echo "run stopped early at $&tstop"
  quit 1
end
meas tran ivdda avg i(vdda) from=4u to=6u
meas tran ivdda_split avg i(vdda) from=10u to=12u
meas tran ivdda_absent avg i(vdda) from=16u to=18u
let ipd = -ivdda*1e9
let ipd_split = -ivdda_split*1e9
let ipd_absent = -ivdda_absent*1e9
echo "ipd_na = $&ipd"
echo "ipd_split_na = $&ipd_split"
echo "ipd_vddd_absent_na = $&ipd_absent"
.endc
.end
