.subckt level_shifter vdda vssa vddd vssd in out outb

* input inverter on vddd
xin inb in vssd vssd sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ small, low leakage
xip inb in vddd vddd sg13_lv_pmos w=0.8u l=0.3u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ L = 0.3 um leaks an eighth of L = 0.13 um

* cross-coupled latch
* The pull-downs must win against the pull-ups with vddd at 1.08 V and vdda at 1.32 V.
xn1 a in vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ strong pull-down
xn2 b inb vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ strong pull-down
xp1 a b vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up
xp2 b a vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up

* vddd-absent detector
* With vddd at 0 V both input gates are low and both latch nodes would rise with vdda, so the
* detector holds a low and b high, which is the state of a high input. The pull-up sees only
* vdda - vddd (0.24 V with vddd at 1.08 V under vdda at 1.32 V), so it is 20 um long to keep
* that current near 1 nA. It is split in two, because a single 20 um device stalled the macro's
* power-down operating point. The detector has no power-down switch, since it must work when pd
* itself is absent.
xdp1 absent_mid vddd vdda vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two in series, 0.35 uA with vddd at 0 V, 1.2 nA at 0.24 V, ff_hot
xdp2 absent vddd absent_mid vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xdp1
xdn absent vddd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ wins above about 0.5 V of vddd
xan absentb absent vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ short NMOS leaks least, 0.3 nA at ff_hot
xap absentb absent vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xp1
xfn a absent vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ beats xp1 through a vdda ramp
xfp b absentb vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xp2, nothing pulls b down while vddd is absent

* output inverters
xon out a vssa vssa sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 30 fF in about 1 ns
xop out a vdda vdda sg13_lv_pmos w=0.8u l=0.3u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 30 fF in about 1 ns, L for leakage
xobn outb b vssa vssa sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as xon
xobp outb b vdda vdda sg13_lv_pmos w=0.8u l=0.3u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as xop

.ends level_shifter
