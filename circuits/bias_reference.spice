.subckt bias_reference vdda vssa pd pdb ib_tune ib_amp bias_ok

* beta multiplier
* xm1 and xm2 are cascoded from ng because the kit's NMOS in weak inversion gains about 30% per volt of drain voltage, even at L = 6 um.
xsa sa pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short switch, 6 mV drop at 2 uA
xp1 ng pg sa vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit mirror, VSG 0.55 V at ss_cold
xc1 ng ng n1 vssa sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ wide cascode, leaves 0.13 V or more across xm1
xm1 n1 ng vssa vssa sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit, VGS 0.36 V at 2 uA
xsb sb pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xsa
xp2 pg pg sb vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit mirror diode
xc2 pg ng n2 vssa sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ as xc1, same current
xm2a n2 ng rs vssa sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one of four units, K = 4
xm2b n2 ng rs vssa sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xm2c n2 ng rs vssa sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xm2d n2 ng rs vssa sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xrs rs rb vssa rppd w=0.5u l=82u $ sets 2 uA with K = 4
xnb rb pdb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short switch, small against xrs

* power-down ties
xtp pg pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, only holds a gate
xtn ng pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, only holds a gate

* start-up
xus us pd vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ short switch
xuw1 uw pd us vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, 0.3 uA with xuw2
xuw2 st pd uw vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xuw1
xud st ng vssa vssa sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xm1, sinks 2 uA against the pull-up once running
xut st pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, holds st low in power-down
xui pg st vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ injects tens of uA until the loop runs

* output mirrors
xso1 so1 pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xsa
xpo1 ib_tune pg so1 vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit, 2 uA
xso2 so2 pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xsa
xpo2 ib_amp pg so2 vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit, 2 uA

* current detector
* The replica is the K = 4 leg with 1.25 times xrs, so it balances the unit copy at 60 to 80% of the final current.
xsc sc pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xsa
xpc det pg sc vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit copy
xcc det ng nc vssa sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ as xc2
xnca nc ng rc vssa sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ replica of xm2a
xncb nc ng rc vssa sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xncc nc ng rc vssa sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xncd nc ng rc vssa sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xrc rc rcb vssa rppd w=0.5u l=102u $ 1.25 times xrs
xncs rcb pdb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xnb
xdtt det pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, holds det low in power-down
* The copy also carries the start-up current. xdts holds the flag low until st has fallen.
xdts det st vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ beats the copy while st is only 0.45 V

* supply sense
* bias_ok also needs vdda above about 1.0 V. The sense node sits at vdda less the drop of the reference
* current on xrv, and the comparator needs two weak-inversion junctions (xnl on xnf) to sink its unit copy,
* so the falling junctions and the rising drop leave the trip within 1.0 V +- 25 mV over corners.
* Below the trip the sink is in triode, the sense node stays low and the flag reads low.
xsv sv pd vdda vdda sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L = 0.3 um for leakage, since xvt holds its drain low in power-down
xrv sv sense vssa rppd w=0.5u l=500u $ sets the trip, 0.5 V of drop at tt
xvk sense ng vssa vssa sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xm1, sinks the reference current
xvt sense pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, holds the comparator gate low in power-down
xsl sl pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xsa
xpl supply_low pg sl vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit copy, the threshold current
xnl supply_low sense foot vssa sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ weak inversion, L = 2 um keeps the trip flat over corners
xnf foot foot vssa vssa sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as xnl, second junction of the threshold
xlt supply_low pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, holds the flag low in power-down

* flag
xi1n okb det vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, low leakage
xi1p okb det vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, low leakage
xo1n bias_ok okb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives one buf_1 input
xo2n bias_ok supply_low vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xo1n
xo1p nor_mid okb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives one buf_1 input
xo2p bias_ok supply_low nor_mid vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xo1p

.ends bias_reference
