westwind-iq osc: wake with the sequencer at one vtune, pd falling at 1 us

.include circuits/westwind_iq.spice

.param vtune=0.48 clock_cycles=260

xdut vdda 0 vddd 0 vtune_in vref_in pd_in clk_in outi outq ready westwind_iq

* supplies and bench reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 1.0
rref vref_src vref_in 100

* vtune through 10 kohm
vvtune vtune_src 0 {vtune}
rvtune vtune_src vtune_in 10k

* pd falls at 1 us
vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.002u 0)
rpd pd_src pd_in 1k

* 10 MHz clock
* it stops after clock_cycles, 6 us after ready is due, to show that the sequencer holds its state
* without it
vclk clk_src 0 pulse(0 {vddd} 50n 1n 1n 49n 100n {clock_cycles})
rclk clk_src clk_in 50

* loads
cloadi outi 0 1p
cloadq outq 0 1p
cready ready 0 1p

.option method=gear reltol=1e-4

.control
* the tuning current of the I integrator, from the four converter units that feed its tail
save v(outi) v(outq) v(ready) v(xdut.clamp_a) v(xdut.vcm) i(vdda) i(vref) @n.xdut.xtune.xp1a.nsg13_lv_pmos[ids] @n.xdut.xtune.xp1b.nsg13_lv_pmos[ids] @n.xdut.xtune.xp1c.nsg13_lv_pmos[ids] @n.xdut.xtune.xp1d.nsg13_lv_pmos[ids]
tran 5n 46u
* two periods from 10 us, once the wake has settled, so that 0.35 MHz still fits in a 19 us search run
meas tran tfirst when v(outi)=v(xdut.vcm) rise=1 from=10u
meas tran tlast when v(outi)=v(xdut.vcm) rise=3 from=10u
let fsearch = 2/(tlast - tfirst)/1e6
echo "search_mhz $&fsearch"
let clamp = v(xdut.clamp_a)
let itune = abs(@n.xdut.xtune.xp1a.nsg13_lv_pmos[ids] + @n.xdut.xtune.xp1b.nsg13_lv_pmos[ids] + @n.xdut.xtune.xp1c.nsg13_lv_pmos[ids] + @n.xdut.xtune.xp1d.nsg13_lv_pmos[ids])
set wr_singlescale
set wr_vecnames
wrdata osc.dat v(outi) v(outq) v(ready) clamp i(vdda) itune i(vref)
.endc
.end
