.subckt integrator_ota vdda vssa inp inn out nbias clamp clampb d1 d2
* input pair
xm1 d1 inn s vssa sg13_lv_nmos w=11u l=4u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u   ; w*l 44 um2 for sigma vos below 1 mV, w/l 2.75 keeps hd3 near 2.5% at ss_cold
xm2 d2 inp s vssa sg13_lv_nmos w=11u l=4u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u   ; as xm1
xmt s nbias t vssa sg13_hv_nmos w=240u l=1u ng=30 as=48p ad=45.6p ps=268u pd=251.4u   ; thick oxide for low gds, wide for headroom at the bound
xmt_sw t clampb vssa vssa sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u   ; short switch, off while clamped, narrow for leakage

* diode loads
* d1 and d2 are ports, because the cell hangs the tail's neutralizing capacitor on the diode of the driven side
xp1 d1 d1 vdda vdda sg13_lv_pmos w=16u l=0.35u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; short for a mirror pole near 200 MHz, which the wake needs
xp2 d2 d2 vdda vdda sg13_lv_pmos w=16u l=0.35u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; as xp1
xp1_off d1 clampb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the diode off
xp2_off d2 clampb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the diode off

* output mirrors, b = 3
xp3 n3 d1 vdda vdda sg13_lv_pmos w=48u l=0.35u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u   ; three times xp1, which halves the tail current for the same gm
xp4 out d2 vdda vdda sg13_lv_pmos w=48u l=0.35u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u   ; as xp3
xn3 n3 n3 vssa vssa sg13_hv_nmos w=160u l=1u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u   ; thick oxide for low gds, wide so that n3 sits as near the output centre as the headroom and the mirror pole allow
xn4 out n3 vssa vssa sg13_hv_nmos w=160u l=1u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u   ; as xn3, no skew
xn3_off n3 clamp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the mirror off
.ends integrator_ota
