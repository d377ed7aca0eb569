westwind-iq powerup: vdda and vddd ramped from zero in turn, pd low throughout

.include circuits/westwind_iq.spice

.param vdda_start=1e-6 vddd_start=101e-6

xdut vdda 0 vddd 0 vtune_in vref_in pd_in clk_in outi outq ready westwind_iq

* supplies, 100 us ramps
vdda vdda 0 pwl(0 0 {vdda_start} 0 {vdda_start+100e-6} {vdd})
vddd vddd 0 pwl(0 0 {vddd_start} 0 {vddd_start+100e-6} {vddd})

* bench reference, vtune near 2 MHz, pd held low
vref vref_src 0 1.0
rref vref_src vref_in 100
vvtune vtune_src 0 0.55
rvtune vtune_src vtune_in 10k
vpd pd_src 0 0
rpd pd_src pd_in 1k

* clock at the vddd level, 10 MHz with edges of about 2 ns
* It runs for 30 us from 90% of the second ramp, which covers the bias_ok trip near 1.0 V and the
* 190 counted cycles, because every clock cycle costs about 40 time points. The sequencer is held in
* reset without bias_ok and keeps its state after ready. The source is a smooth function of time, so
* that it sets no breakpoints while the clock is off.
.param clock_on={max(vdda_start, vddd_start) + 90e-6} clock_off={max(vdda_start, vddd_start) + 120e-6}
bclock clk_src 0 v = v(vddd) * 0.5 * (1 + tanh(20 * sin(2 * pi * 10e6 * time)))
+ * 0.5 * (1 + tanh((time - clock_on) / 5e-9)) * 0.5 * (1 - tanh((time - clock_off) / 5e-9))
rclk clk_src clk_in 50

* loads
cloadi outi 0 1p
cloadq outq 0 1p
cready ready 0 1p

.option method=gear reltol=1e-4

.control
* the 50 ns step limit keeps the quiet ramps cheap, and the error control sets the step while the macro runs
save v(outi) v(outq) v(ready) v(xdut.clamp_a) v(vdda) v(vddd)
tran 50n 216u
let clamp = v(xdut.clamp_a)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(outi) v(outq) v(ready) clamp v(vdda) v(vddd)
.endc
.end
