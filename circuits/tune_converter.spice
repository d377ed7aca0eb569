.subckt tune_converter vdda vssa vtune vref pd pdb ib_tune itune_i itune_q iregen_i iregen_q

* return divider
* Its 28 kOhm source resistance is most of the degeneration. The string must not be shared, because converter current lifts the tap by up to 0.18 V.
xsr sr pd vref vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens the divider, 4.6 uA from vref
xrt sr tap vssa rppd w=0.5u l=362u $ top, 186 kOhm
xrb tap vssa vssa rppd w=0.5u l=64u $ bottom, 33 kOhm, tap at 0.15 V

* converter
xmc pg vtune sc vssa sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, turns on near 0.45 V at tt and stays off at 0.2 V at ff_hot
xrd sc sd vssa rppd w=0.5u l=8u $ 4.2 kOhm, trims the slope to 5.3 uA at 0.9 V
xsd sd pdb tap vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens the leg, VTUNE may hold the gate high

* pedestal
* Both sides are cascoded at equal current density because the kit's NMOS in weak inversion gains about 30% per volt of drain voltage.
xnc ib_tune ib_tune nd vssa sg13_lv_nmos w=24u l=1u ng=2 as=4.08p ad=6.12p ps=25.36u pd=37.36u $ wide cascode, leaves 0.1 V or more across xnd
xnda nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one of twelve input units, so the pedestal alone stays below 1 MHz
xndb nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xndc nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xndd nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xnde nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xndf nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xndg nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xndh nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xndi nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xndj nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xndk nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xndl nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xnpc pg ib_tune np vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a twelfth of xnc
xnp np ib_tune ns vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit, 0.17 uA into the diode leg
xsp ns pdb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ short switch

* mirror diode
xs0 s0 pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter of an output switch, same drop
xp0 pg pg s0 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit, 32 um2 for output matching, W/L for headroom at full scale

* power-down ties
xtp pg pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, only holds a gate
xtn ib_tune pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, only holds a gate

* outputs
* Every output is four units of xp0 behind its own switch, to keep the four currents matched.
xs1 s1 pd vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 mV drop at full scale, ss_cold
xp1a itune_i pg s1 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xp1b itune_i pg s1 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xp1c itune_i pg s1 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xp1d itune_i pg s1 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit

xs2 s2 pd vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xs1
xp2a itune_q pg s2 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xp2b itune_q pg s2 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xp2c itune_q pg s2 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xp2d itune_q pg s2 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit

xs3 s3 pd vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xs1
xp3a iregen_i pg s3 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xp3b iregen_i pg s3 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xp3c iregen_i pg s3 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xp3d iregen_i pg s3 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit

xs4 s4 pd vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xs1
xp4a iregen_q pg s4 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xp4b iregen_q pg s4 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xp4c iregen_q pg s4 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xp4d iregen_q pg s4 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit

.ends tune_converter
