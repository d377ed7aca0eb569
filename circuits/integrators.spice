.subckt integrator_ota vdda vssa inp inn out nbias clamp clampb
* input pair
xm1 d1 inn s vssa sg13_lv_nmos w=11u l=4u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u   ; w*l 44 um2 for sigma vos below 1 mV, w/l 2.75 keeps hd3 near 2.5% at ss_cold
xm2 d2 inp s vssa sg13_lv_nmos w=11u l=4u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u   ; as xm1
xmt s nbias t vssa sg13_hv_nmos w=240u l=1u ng=30 as=48p ad=45.6p ps=268u pd=251.4u   ; thick oxide for low gds, which otherwise makes hd2 of the single-ended drive; wide for headroom at the bound
xmt_sw t clampb vssa vssa sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u   ; short switch, off while clamped, narrow for leakage

* diode loads
xp1 d1 d1 vdda vdda sg13_lv_pmos w=16u l=0.35u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; short for a mirror pole near 200 MHz, wide for headroom at the bound
xp2 d2 d2 vdda vdda sg13_lv_pmos w=16u l=0.35u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; as xp1
xp1_off d1 clampb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the diode off
xp2_off d2 clampb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the diode off

* output mirrors, b = 3
xp3 n3 d1 vdda vdda sg13_lv_pmos w=48u l=0.35u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u   ; three times xp1, which halves the tail current for the same gm
xp4 out d2 vdda vdda sg13_lv_pmos w=48u l=0.35u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u   ; as xp3
xn3 n3 n3 vssa vssa sg13_hv_nmos w=40u l=1u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u   ; thick oxide, its threshold puts n3 near 0.67 V with vdss small at the bound, and its gds is a fifth of the thin-oxide device
xn4 out n3 vssa vssa sg13_hv_nmos w=44u l=1u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u   ; two fingers more than xn3: the systematic offset of n3 above vcm times the pair's hd3 makes hd2, and this ratio gives the least thd over the corners
xn3_off n3 clamp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the mirror off
.ends integrator_ota

.subckt integrators vdda vssa outi outq gi gq grefi grefq vcm vatt vclampi itune_i itune_q pd clamp clampb

* tail bias
xmd_i itune_i itune_i vssa vssa sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u   ; itune 1:5 to the tail
xmd_q itune_q itune_q vssa vssa sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u   ; as xmd_i
xmd_i_off itune_i pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the gate at ground
xmd_q_off itune_q pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the gate at ground

* ota1 integrates outq into outi, ota2 integrates -outi into outq
xota1 vdda vssa gq grefq outi itune_i clamp clampb integrator_ota
xota2 vdda vssa grefi gi outq itune_q clamp clampb integrator_ota

* integrating capacitors, 16 units of 250 fF a node
xci1 outi vssa cap_cmim w=12.9u l=12.9u
xci2 outi vssa cap_cmim w=12.9u l=12.9u
xci3 outi vssa cap_cmim w=12.9u l=12.9u
xci4 outi vssa cap_cmim w=12.9u l=12.9u
xci5 outi vssa cap_cmim w=12.9u l=12.9u
xci6 outi vssa cap_cmim w=12.9u l=12.9u
xci7 outi vssa cap_cmim w=12.9u l=12.9u
xci8 outi vssa cap_cmim w=12.9u l=12.9u
xci9 outi vssa cap_cmim w=12.9u l=12.9u
xci10 outi vssa cap_cmim w=12.9u l=12.9u
xci11 outi vssa cap_cmim w=12.9u l=12.9u
xci12 outi vssa cap_cmim w=12.9u l=12.9u
xci13 outi vssa cap_cmim w=12.9u l=12.9u
xci14 outi vssa cap_cmim w=12.9u l=12.9u
xci15 outi vssa cap_cmim w=12.9u l=12.9u
xci16 outi vssa cap_cmim w=12.9u l=12.9u
xcq1 outq vssa cap_cmim w=12.9u l=12.9u
xcq2 outq vssa cap_cmim w=12.9u l=12.9u
xcq3 outq vssa cap_cmim w=12.9u l=12.9u
xcq4 outq vssa cap_cmim w=12.9u l=12.9u
xcq5 outq vssa cap_cmim w=12.9u l=12.9u
xcq6 outq vssa cap_cmim w=12.9u l=12.9u
xcq7 outq vssa cap_cmim w=12.9u l=12.9u
xcq8 outq vssa cap_cmim w=12.9u l=12.9u
xcq9 outq vssa cap_cmim w=12.9u l=12.9u
xcq10 outq vssa cap_cmim w=12.9u l=12.9u
xcq11 outq vssa cap_cmim w=12.9u l=12.9u
xcq12 outq vssa cap_cmim w=12.9u l=12.9u
xcq13 outq vssa cap_cmim w=12.9u l=12.9u
xcq14 outq vssa cap_cmim w=12.9u l=12.9u
xcq15 outq vssa cap_cmim w=12.9u l=12.9u
xcq16 outq vssa cap_cmim w=12.9u l=12.9u

* compensated attenuators, alpha 0.33 with the gate load
* the capacitive arm sets the ratio at the oscillation frequency, the resistive arm sets the gate common mode from vatt
* r2 gives r1 c1 = r2 c2 with the gates of both otas on the node counted (about 0.3 pF at the 2 MHz current), so it moves with their sizes
xc1_i outi gi cap_cmim w=12.9u l=12.9u
xc1b_i outi gi cap_cmim w=12.9u l=12.9u
xc1c_i outi gi cap_cmim w=12.9u l=12.9u
xc2_i gi vssa cap_cmim w=25.3u l=25.3u
xc2b_i gi vssa cap_cmim w=12.9u l=12.9u
xr1_i outi gi vssa rhigh w=0.5u l=500u
xr2_i gi vatt vssa rhigh w=0.5u l=250u
xc1_q outq gq cap_cmim w=12.9u l=12.9u
xc1b_q outq gq cap_cmim w=12.9u l=12.9u
xc1c_q outq gq cap_cmim w=12.9u l=12.9u
xc2_q gq vssa cap_cmim w=25.3u l=25.3u
xc2b_q gq vssa cap_cmim w=12.9u l=12.9u
xr1_q outq gq vssa rhigh w=0.5u l=500u
xr2_q gq vatt vssa rhigh w=0.5u l=250u

* reference dividers from vcm, built like the signal arms so that wake transients cancel
xc1_ri vcm grefi cap_cmim w=12.9u l=12.9u
xc1b_ri vcm grefi cap_cmim w=12.9u l=12.9u
xc1c_ri vcm grefi cap_cmim w=12.9u l=12.9u
xc2_ri grefi vssa cap_cmim w=25.3u l=25.3u
xc2b_ri grefi vssa cap_cmim w=12.9u l=12.9u
xr1_ri vcm grefi vssa rhigh w=0.5u l=500u
xr2_ri grefi vatt vssa rhigh w=0.5u l=250u
xc1_rq vcm grefq cap_cmim w=12.9u l=12.9u
xc1b_rq vcm grefq cap_cmim w=12.9u l=12.9u
xc1c_rq vcm grefq cap_cmim w=12.9u l=12.9u
xc2_rq grefq vssa cap_cmim w=25.3u l=25.3u
xc2b_rq grefq vssa cap_cmim w=12.9u l=12.9u
xr1_rq vcm grefq vssa rhigh w=0.5u l=500u
xr2_rq grefq vatt vssa rhigh w=0.5u l=250u

* wake clamps: outi at vcm + 200 mV, outq at vcm
xsw_in outi clamp vclampi vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; wide, vgs is small at ss and 1.08 V
xsw_ip outi clampb vclampi vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; as xsw_in
xsw_qn outq clamp vcm vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; as xsw_in
xsw_qp outq clampb vcm vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; as xsw_in

* wire load
xcw_i outi vssa cparasitic c=150f
xcw_q outq vssa cparasitic c=150f
.ends integrators
