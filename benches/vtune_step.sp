westwind-iq vtune_step: wake at 0.2 V, full-range steps of vtune to 0.9 V and back once settled

.include circuits/westwind_iq.spice

xdut vdda 0 vddd 0 vtune_in vref_in pd_in clk_in outi outq ready westwind_iq

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 1.0
rref vref_src vref_in 100

* 100 ns edges through 10 kohm, up at 25 us and down at 50 us
vvtune vtune_src 0 pwl(0 0.2 25u 0.2 25.1u 0.9 50u 0.9 50.1u 0.2)
rvtune vtune_src vtune_in 10k

vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.002u 0)
rpd pd_src pd_in 1k
* clock stops 6 us after ready is due, as in osc; the sequencer holds its state without it
vclk clk_src 0 pulse(0 {vddd} 50n 1n 1n 49n 100n 260)
rclk clk_src clk_in 50

cloadi outi 0 1p
cloadq outq 0 1p
cready ready 0 1p

.option method=gear reltol=1e-4

.control
save v(outi) v(outq)
tran 5n 75u
set wr_singlescale
set wr_vecnames
wrdata vtune_step.dat v(outi) v(outq)
.endc
.end
