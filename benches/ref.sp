bias_reference start-up after power-down release and after a slow supply ramp

.include circuits/bias_reference.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* every source starts at 0 V and the run starts from that state (uic), so no operating point is solved
* with the supplies at zero
vddd vddd 0 pwl(0 0 0.5u {vddd})
vref vref_src 0 pwl(0 0 0.5u 1.0)
rref vref_src vref 100

* release from power-down
* The loads copy the cascoded input diode of tune_converter and a plain diode for ib_amp.
vdda1 vdda1 0 pwl(0 0 0.5u {vdd})
vpd pd_source 0 pwl(0 0 0.5u {vdd} 1u {vdd} 1.002u 0)
vpdb pdb_source 0 pwl(0 0 1u 0 1.002u {vdd})
rpd pd_source pd1 2k
rpdb pdb_source pdb1 2k
cpd pd1 0 20f
cpdb pdb1 0 20f
xrelease vdda1 0 vref pd1 pdb1 tune1 amp1 ok1 bias_reference
vprobe1 tune1 tune_load1 0
xtunec1 tune_load1 tune_load1 tune_foot1 0 sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xtune1 tune_foot1 tune_load1 0 0 sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xamp1 amp1 amp1 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuf1 flag1 ok1 vddd 0 sg13g2_buf_1
cflag1 flag1 0 10f

* slow ramp with power-down low
* pdb follows vdda2, as the level shifter output does during a ramp.
vdda2 vdda2 0 pwl(0 0 20u {vdd})
rpd2 pd2 0 2k
rpdb2 vdda2 pdb2 2k
cpd2 pd2 0 20f
cpdb2 pdb2 0 20f
xramp vdda2 0 vref pd2 pdb2 tune2 amp2 ok2 bias_reference
vprobe2 tune2 tune_load2 0
xtunec2 tune_load2 tune_load2 tune_foot2 0 sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xtune2 tune_foot2 tune_load2 0 0 sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xamp2 amp2 amp2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuf2 flag2 ok2 vddd 0 sg13g2_buf_1
cflag2 flag2 0 10f

* ramp up and partly down, for the lower trip of the supply sense
vdda3 vdda3 0 pwl(0 0 8u {vdd} 9u {vdd} 24u 0.6)
rpd3 pd3 0 2k
rpdb3 vdda3 pdb3 2k
cpd3 pd3 0 20f
cpdb3 pdb3 0 20f
xfall vdda3 0 vref pd3 pdb3 tune3 amp3 ok3 bias_reference
xtunec3 tune3 tune3 tune_foot3 0 sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xtune3 tune_foot3 tune3 0 0 sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xamp3 amp3 amp3 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cok3 ok3 0 10f

.save vprobe1#branch vprobe2#branch flag1 flag2 vddd vdda2 vdda3 ok3
.control
tran 5n 24u uic
if length(time) < 2
  echo "run failed"
  quit 1
end
let tstop = time[length(time)-1]
if tstop < 23.9e-6
  echo "run stopped early at $&tstop"
  quit 1
end

* start-up times
let i1 = i(vprobe1)
let i2 = i(vprobe2)
let final1 = i1[length(i1)-1]
let final2 = i2[length(i2)-1]
let out1 = (abs(i1 - final1) gt 0.05*final1) * (time ge 1.002e-6)
let out2 = (abs(i2 - final2) gt 0.05*final2) * (time ge 20e-6)
let last1 = vecmax(time * out1)
let last2 = vecmax(time * out2)
let t_start_pd_us = 0
if last1 > 0
  let t_start_pd_us = (last1 - 1.002e-6) * 1e6
end
let t_start_ramp_us = 0
if last2 > 0
  let t_start_ramp_us = (last2 - 20e-6) * 1e6
end
let t_start_us = t_start_pd_us
if t_start_ramp_us > t_start_pd_us
  let t_start_us = t_start_ramp_us
end
* a reference that never runs must not pass
if final1 < 0.5e-6 or final2 < 0.5e-6
  let t_start_us = 99
end

* flag timing
let high1 = (v(flag1) gt 0.5*v(vddd)) * (time ge 1.002e-6)
let early1 = vecmax((v(flag1) gt 0.5*v(vddd)) * (time lt 1.0e-6))
let first1 = vecmax(high1 * (1 - time/24e-6))
let t_bias_ok_us = 99
if first1 > 0 and early1 < 0.5
  let t_bias_ok_us = ((1 - first1) * 24e-6 - 1.002e-6) * 1e6
end
let high2 = v(flag2) gt 0.5*v(vddd)
let first2 = vecmax(high2 * (1 - time/24e-6))
let ok_ramp_fraction = 0
* a flag that never rises must fail the supply row
let ok_vdda_v = 99
if first2 > 0
  let tok2 = (1 - first2) * 24e-6
  let ok_ramp_fraction = vecmax(i2 * high2 * (time le tok2 + 1e-12)) / final2
  let ok_vdda_v = vecmax(v(vdda2) * (time le tok2 + 1e-12))
end
let ibias_ua = final1 * 1e6

* lower trip, the last vdda3 at which the flag is still high on the way down
let high3 = (v(ok3) gt 0.5*v(vdda3)) * (time ge 9e-6)
let ok_fall_vdda_v = vecmin(v(vdda3) + 10*(1 - high3))
if ok_fall_vdda_v > 9
  let ok_fall_vdda_v = 99
end

echo "t_start_us = $&t_start_us"
echo "t_start_pd_us = $&t_start_pd_us"
echo "t_start_ramp_us = $&t_start_ramp_us"
echo "ibias_ua = $&ibias_ua"
echo "t_bias_ok_us = $&t_bias_ok_us"
echo "ok_ramp_fraction = $&ok_ramp_fraction"
echo "ok_vdda_v = $&ok_vdda_v"
echo "ok_fall_vdda_v = $&ok_fall_vdda_v"
.endc
.end
