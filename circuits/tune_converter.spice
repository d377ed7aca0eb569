.subckt tune_converter vdda vssa vtune vref pd pdb ib_tune itune_i itune_q iregen_i iregen_q

* vref switch
* Both dividers hang from sr. VREF may come up before VDDA, so the switch is held off from VREF itself.
xsr sr gsr vref vref sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ well on vref, so vref never reaches vdda through it
xrsr gsr vref vssa rhigh w=0.5u l=370u $ holds the gate at vref whenever vdda or pdb is low, 0.9 uA while awake
xnsr gsr pdb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, closes the switch only while awake

* return divider
* Its 14 kohm source resistance is part of the degeneration. The tap carries no other current than the leg and the limit replica.
xrt sr tap vssa rppd w=0.5u l=181u $ 93 kohm
xrb tap vssa vssa rppd w=0.5u l=32u $ 16 kohm, tap at 0.16 V and 14 kohm of source resistance

* bound reference
* xga runs at an eighth of the density of xgb, so xrg carries tapg plus a difference of VGS that rises
* with temperature. The bound then rises about 1.25 times from -40 C to 85 C, as far as the integrators'
* headroom at ff, 85 C and 1.08 V allows with f_high at ss, -40 C above 4.15 MHz.
xrv sr tapg vssa rppd w=0.5u l=500u $ 260 kohm
xrtg tapg vssa vssa rppd w=0.5u l=45u $ 23 kohm, tapg near 0.1 V with the xgb current
xgsa gsa pd vdda vdda sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ five times xgsq, so every unit sees the same drop
xgpa pb pb gsa vdda sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, weak inversion so the copies need little vds
xgpb pb pb gsa vdda sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
xgpc pb pb gsa vdda sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
xgpd pb pb gsa vdda sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
xgpe pb pb gsa vdda sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
xgaa pb vg rg vssa sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit, deep in weak inversion
xgab pb vg rg vssa sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xgac pb vg rg vssa sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xgad pb vg rg vssa sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xgae pb vg rg vssa sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xrg rg rgs vssa rppd w=0.5u l=150u $ 78 kohm, sets about 2 uA at ss_cold
xgsb rgs pdb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short switch
xgsq gsq pd vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xgsa for one unit
xgq vg pb gsq vdda sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, a fifth of the follower current into xgb
xgb vg vg tapg vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ eight times the density of xga, the excess overdrive adds to the rise with temperature
xgsr gsr2 pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xgsa for two units
xgra vlim pb gsr2 vdda sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, two fifths of the reference current into the limit replica with xgrb
xgrb vlim pb gsr2 vdda sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
xlca vlim vlim nlr vssa sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drops the replica drain to the vds that xml sees at the bound
xlcb vlim vlim nlr vssa sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xlra nlr vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit of the limit replica, source on the tap like xml
xlrb nlr vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit

* start-up
xsus sus pd vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ short switch
xsuw st pd sus vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up of the start-up node
xsun st vlim vssa vssa sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ends the start-up once the replica is fed
xsut st pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, holds st low in power-down
xsuk pb st vssa vssa sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls pb down until the loop runs

* power-down ties of the reference
xtpb pb pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, only holds a gate
xtvg vg pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, only holds a gate
xtvl vlim pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, only holds a gate

* converter
xmc pg vtune sc vssa sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ turns on near 0.35 V at ff_hot and stays off at 0.2 V there
xrd sc sd vssa rppd w=0.5u l=16.9u $ 8.8 kohm, with the tap sets the slope
xsd sd pdb sl vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ opens the leg, vtune may hold the gate high
xmla sl vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ ten units against two, five times the replica current; thick oxide for low gds beyond the bound
xmlb sl vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xmlc sl vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xmld sl vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xmle sl vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xmlf sl vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xmlg sl vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xmlh sl vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xmli sl vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit
xmlj sl vlim tap vssa sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit

* pedestal
xnc ib_tune ib_tune nd vssa sg13_lv_nmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ wide cascode, leaves 0.1 V or more across xnd
xnda nd ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one of twenty input units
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
xnpc pg ib_tune np vssa sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode of the pedestal units
xnpa np ib_tune ns vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit, with xnpb 0.2 uA into the two diode units, so the pedestal alone stays near 0.6 MHz at tt
xnpb np ib_tune ns vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xsp ns pdb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ short switch

* mirror diode
* Two diode units against four in each output halve the time constant of pg at the pedestal.
xs0 s0 pd vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half an output switch for half the units, same drop
xp0a pg pg s0 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit, 32 um2 for output matching, W/L for headroom at full scale
xp0b pg pg s0 vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit

* wake kick
* pg starts at VDDA and the pedestal alone would take tens of microseconds to pull 18 gates down.
* xkd pulls pg down until a copy of the mirror carries about two thirds of one pedestal unit, then stays off.
xks ks pd vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the width per unit of xs0, its drop at the pedestal current is a few microvolts
xkc sense pg ks vdda sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit copy of the mirror
xkra sense ib_tune kr vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pedestal unit, stacked with xkrb for 0.63 to 0.67 of its current
xkrb kr ib_tune vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xkt sense pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, holds the kick off in power-down
xkip kick sense vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xkin kick sense vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xkd pg kick kl vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, the limit below sets the current
xkl kl ib_tune vssa vssa sg13_lv_nmos w=5u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about twice ib_tune, pulls the gates down in about 1 us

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
