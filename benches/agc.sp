westwind-iq agc: 10% step of vref after the amplitude has settled

.include circuits/westwind_iq.spice

.param vtune=0.5

xdut vdda 0 vddd 0 vtune_in vref_in pd_in clk_in outi outq ready westwind_iq

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* the step comes at 45 us, because at ss_cold the loop still moves the envelope by several percent
* 30 us after release
vref vref_src 0 pwl(0 1.0 45u 1.0 45.1u 1.1)
rref vref_src vref_in 100
vvtune vtune_src 0 {vtune}
rvtune vtune_src vtune_in 10k
vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.002u 0)
rpd pd_src pd_in 1k
* clock stops 6 us after ready is due, as in osc
vclk clk_src 0 pulse(0 {vddd} 50n 1n 1n 49n 100n 260)
rclk clk_src clk_in 50

cloadi outi 0 1p
cloadq outq 0 1p
cready ready 0 1p

.option method=gear reltol=1e-4

.control
save v(outi) v(outq) v(xdut.vcm)
tran 5n 80u
let vcm = v(xdut.vcm)
set wr_singlescale
set wr_vecnames
wrdata agc.dat v(outi) v(outq) vcm
.endc
.end
