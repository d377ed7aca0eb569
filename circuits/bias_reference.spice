.subckt bias_reference vdda vssa vref pd pdb ib_tune ib_amp bias_ok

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
* bias_ok also needs vdda above vref. Equal rhigh dividers put 0.7 vdda and 0.7 vref on a weak-inversion
* pair, so the trip is the divider ratio times vref, whatever the devices and the resistor corner.
* Once vdda is good, xdvh shorts the two lowest units of the vref divider, so it clears only below 0.89 vref.
* A 10% step of vref at 1.08 V must not reset the sequencer.
* The vdda divider opens at the top in power-down, so its tap rests at vssa and the pair's gate does not
* leak (about 60 nA at ff_hot with the tap at vdda). The vref divider opens at the bottom instead, so no
* device on it joins vref to vdda.
xdvat sat pd vdda vdda sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ L = 0.3 um for leakage, 0.3% of the divider
xdva1 sat sa9 vssa rhigh w=0.5u l=36u $ unit of ten, about 100 kohm, 1.2 uA from vdda while awake
xdva2 sa9 sa8 vssa rhigh w=0.5u l=36u $ unit
xdva3 sa8 sense_a vssa rhigh w=0.5u l=36u $ unit
xdva4 sense_a sa6 vssa rhigh w=0.5u l=36u $ unit, tap at 0.7
xdva5 sa6 sa5 vssa rhigh w=0.5u l=36u $ unit
xdva6 sa5 sa4 vssa rhigh w=0.5u l=36u $ unit
xdva7 sa4 sa3 vssa rhigh w=0.5u l=36u $ unit
xdva8 sa3 sa2 vssa rhigh w=0.5u l=36u $ unit
xdva9 sa2 sa1 vssa rhigh w=0.5u l=36u $ unit
xdva10 sa1 vssa vssa rhigh w=0.5u l=36u $ unit
xdvr1 vref sr9 vssa rhigh w=0.5u l=36u $ as xdva1, 1.0 uA from vref while awake
xdvr2 sr9 sr8 vssa rhigh w=0.5u l=36u $ unit
xdvr3 sr8 sense_r vssa rhigh w=0.5u l=36u $ unit
xdvr4 sense_r sr6 vssa rhigh w=0.5u l=36u $ unit, tap at 0.7
xdvr5 sr6 sr5 vssa rhigh w=0.5u l=36u $ unit
xdvr6 sr5 sr4 vssa rhigh w=0.5u l=36u $ unit
xdvr7 sr4 sr3 vssa rhigh w=0.5u l=36u $ unit
xdvr8 sr3 sr2 vssa rhigh w=0.5u l=36u $ unit
xdvr9 sr2 sr1 vssa rhigh w=0.5u l=36u $ unit
xdvr10 sr1 srb vssa rhigh w=0.5u l=36u $ unit
xdvh sr2 supply_good srb vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hysteresis, tap at 5 of 8 units while vdda is good
xdvrs srb pdb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short switch, 0.1% of the bottom leg

* comparator
xvk ctail ng vssa vssa sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xm1, the reference current as tail
xvt ctail pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, holds the tail low in power-down
xca cmp sense_a ctail vssa sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion, offset near 1 mV
xcb cdio sense_r ctail vssa sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as xca
xsl sl pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xsa
xpcd cdio cdio sl vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror load
xpcm cmp cdio sl vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xpcd
* A pair starved of headroom below about 0.7 V must read as supply low, so cmp has a small pull-up.
xcpu cmp pg sl vdda sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one sixteenth of the reference current, about 7 mV on the trip
xlt cmp pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, holds cmp low in power-down

* second stage
* cmp falls only to the pair's tail, 0.6 V at 1.32 V, so a common-source stage makes the rail-to-rail level.
xgs supply_ok cmp vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ beats the sink with cmp at 0.3 V, the lower trip, but not on a starved pair near 0.6 V
xgk supply_ok ng vssa vssa sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xm1, sinks the reference current
* supply_low is held high in power-down, so every wake starts from the upper trip
xgin1 supply_low supply_ok gn vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xgin2 gn pdb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xgip1 supply_low supply_ok vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xgip2 supply_low pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xghn supply_good supply_low vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xghp supply_good supply_low vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum

* flag
xi1n okb det vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, low leakage
xi1p okb det vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, low leakage
xo1n bias_ok okb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives one buf_1 input
xo2n bias_ok supply_low vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xo1n
xo1p nor_mid okb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives one buf_1 input
xo2p bias_ok supply_low nor_mid vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xo1p

.ends bias_reference
