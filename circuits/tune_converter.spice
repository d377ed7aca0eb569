.subckt tune_converter vdda vssa vtune vref pd pdb ib_tune itune_i itune_q iregen_i iregen_q

* vref switch
* Both dividers hang from sr. VREF may come up before VDDA, so the switch is held off from VREF itself.
xsr sr gsr vref vref sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ well on vref, so vref never reaches vdda through it
xrsr gsr vref vssa rhigh w=0.5u l=370u $ holds the gate at vref whenever vdda or pdb is low, 0.9 uA while awake
xnsr gsr pdb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, closes the switch only while awake

* return divider
* Its 14 kohm source resistance is part of the degeneration. The tap carries no other current than the leg and the limit replica.
xrt sr tap vssa rppd w=0.5u l=181u $ 93 kohm
xrb tap vssa vssa rppd w=0.5u l=32u $ 16 kohm, tap at 0.15 V and 14 kohm of source resistance

* bound reference
* The follower pair forces tapg across xrg, so the full-scale current follows vref over rppd and not the thresholds.
* The replica xlc, xlr and the limit xml share the tap as source, and xml stops the leg at 2.5 times the replica current.
xrv sr tapg vssa rppd w=0.5u l=403u $ 206 kohm
xrtg tapg vssa vssa rppd w=0.5u l=173u $ 89 kohm, tapg near 0.33 V with the xgb current
xgsa gsa pd vdda vdda sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ five times xgsq, so every unit sees the same drop
xgpa pb pb gsa vdda sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, weak inversion so the copies need little vds
xgpb pb pb gsa vdda sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
xgpc pb pb gsa vdda sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
xgpd pb pb gsa vdda sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
xgpe pb pb gsa vdda sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
xgaa pb vg rg vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit, follower that puts tapg less n ut ln 16 across xrg
xgab pb vg rg vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xgac pb vg rg vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xgad pb vg rg vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xgae pb vg rg vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xrg rg rgs vssa rppd w=0.5u l=160u $ 82 kohm, sets about 2.9 uA
xgsb rgs pdb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short switch
xgsq gsq pd vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xgsa for one unit
xgq vg pb gsq vdda sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, a fifth of the follower current into xgb
xgba vg vg tapg vssa sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ four units at a sixteenth of the follower density, so the bound falls with temperature as the integrators need less current per MHz when cold
xgbb vg vg tapg vssa sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
xgbc vg vg tapg vssa sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
xgbd vg vg tapg vssa sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
xgsr gsr2 pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xgsa for two units
xgra vlim pb gsr2 vdda sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, 1 uA into the limit replica with xgrb
xgrb vlim pb gsr2 vdda sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
xlca vlim vlim nlr vssa sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drops the replica drain to the vds that xml sees at the bound
xlcb vlim vlim nlr vssa sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xlra nlr vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit of the limit replica, source on the tap like xml
xlrb nlr vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit

* start-up
xsus sus pd vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ short switch
xsuw st pd sus vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up of the start-up node
xsun st vg vssa vssa sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ends the start-up once vg is up
xsut st pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, holds st low in power-down
xsuk pb st vssa vssa sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls pb down until the loop runs

* power-down ties of the reference
xtpb pb pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, only holds a gate
xtvg vg pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, only holds a gate
xtvl vlim pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, only holds a gate

* converter
xmc pg vtune sc vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns on near 0.35 V at ff_hot and stays off at 0.2 V there
xrd sc sd vssa rppd w=0.5u l=60u $ 31 kohm, with the tap sets the slope
xsd sd pdb sl vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens the leg, vtune may hold the gate high
xmla sl vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ limit, 2.5 times the replica current; thick oxide for low gds beyond the bound
xmlb sl vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xmlc sl vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xmld sl vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xmle sl vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit

* pedestal
xnc ib_tune ib_tune nd vssa sg13_lv_nmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ wide cascode, leaves 0.1 V or more across xnd
xnda nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one of twenty input units, so the pedestal alone stays near 0.6 MHz at tt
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
xndm nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xndn nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xndo nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xndp nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xndq nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xndr nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xnds nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xndt nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xnpc pg ib_tune np vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode of the pedestal unit
xnp np ib_tune ns vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit, 0.1 uA into the diode leg
xsp ns pdb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ short switch

* mirror diode
xs0 s0 pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter of an output switch, same drop
xp0 pg pg s0 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit, 32 um2 for output matching, W/L for headroom at full scale

* power-down ties
xtp pg pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, only holds a gate
xtn ib_tune pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, only holds a gate

* outputs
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

