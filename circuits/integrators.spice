.subckt integrator_ota vdda vssa inp inn out nbias clamp clampb
* input pair
xm1 d1 inn s vssa sg13_lv_nmos w=10u l=4u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7u pd=20.7u   ; w*l 40 um2 for sigma vos near 1 mV
xm2 d2 inp s vssa sg13_lv_nmos w=10u l=4u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7u pd=20.7u   ; as xm1
xmt s nbias t vssa sg13_lv_nmos w=20u l=1u ng=2 as=3.4e-12 ad=5.1e-12 ps=21.4u pd=31.4u    ; wide for headroom at full-scale tail
xmt_sw t clampb vssa vssa sg13_lv_nmos w=12u l=0.13u ng=2 as=2.0e-12 ad=3.1e-12 ps=13.4u pd=19.4u   ; short switch, off while clamped, narrow for leakage

* diode loads
xp1 d1 d1 vdda vdda sg13_lv_pmos w=16u l=1u ng=2 as=2.7e-12 ad=4.1e-12 ps=17.4u pd=25.4u    ; l = 1 um halves the output conductance
xp2 d2 d2 vdda vdda sg13_lv_pmos w=16u l=1u ng=2 as=2.7e-12 ad=4.1e-12 ps=17.4u pd=25.4u   ; as xp1
xp1_off d1 clampb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the diode off
xp2_off d2 clampb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the diode off

* output mirrors, b = 2
xp3 n3 d1 vdda vdda sg13_lv_pmos w=32u l=1u ng=4 as=5.4e-12 ad=8.2e-12 ps=34.8u pd=50.8u   ; twice xp1 for b = 2
xp4 out d2 vdda vdda sg13_lv_pmos w=32u l=1u ng=4 as=5.4e-12 ad=8.2e-12 ps=34.8u pd=50.8u   ; twice xp2 for b = 2
xn3 n3 n3 vssa vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u     ; long l keeps its vgs near vcm
xn4 out n3 vssa vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; as xn3
xn3_off n3 clamp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the mirror off
.ends integrator_ota

.subckt integrators vdda vssa outi outq gi gq grefi grefq vcm vatt vclampi itune_i itune_q pd clamp clampb

* tail bias
xmd_i bias_i bias_i vssa vssa sg13_lv_nmos w=4u l=1u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; itune 1:5 to the tail
xmd_q bias_q bias_q vssa vssa sg13_lv_nmos w=4u l=1u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; as xmd_i
xmd_i_off bias_i pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the gate at ground
xmd_q_off bias_q pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the gate at ground
rbias_i itune_i bias_i 1
rbias_q itune_q bias_q 1

* ota1 integrates outq into outi, ota2 integrates -outi into outq
xota1 vdda vssa gq grefq outi bias_i clamp clampb integrator_ota
xota2 vdda vssa grefi gi outq bias_q clamp clampb integrator_ota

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

* compensated attenuators, alpha about 0.27 with the gate load
* the capacitive arm sets the ratio at the oscillation frequency, the resistive arm (r1 c1 = r2 c2) sets the gate common mode from vatt
xc1_i outi gi cap_cmim w=12.9u l=12.9u
xc1b_i outi gi cap_cmim w=12.9u l=12.9u
xc1c_i outi gi cap_cmim w=12.9u l=12.9u
xc2_i gi vssa cap_cmim w=25.3u l=25.3u
xc2b_i gi vssa cap_cmim w=12.9u l=12.9u
xr1_i outi gi vssa rhigh w=0.5u l=500u
xr2_i gi vatt vssa rhigh w=0.5u l=187u
xc1_q outq gq cap_cmim w=12.9u l=12.9u
xc1b_q outq gq cap_cmim w=12.9u l=12.9u
xc1c_q outq gq cap_cmim w=12.9u l=12.9u
xc2_q gq vssa cap_cmim w=25.3u l=25.3u
xc2b_q gq vssa cap_cmim w=12.9u l=12.9u
xr1_q outq gq vssa rhigh w=0.5u l=500u
xr2_q gq vatt vssa rhigh w=0.5u l=187u

* reference dividers from vcm, built like the signal arms so that wake transients cancel
xc1_ri vcm grefi cap_cmim w=12.9u l=12.9u
xc1b_ri vcm grefi cap_cmim w=12.9u l=12.9u
xc1c_ri vcm grefi cap_cmim w=12.9u l=12.9u
xc2_ri grefi vssa cap_cmim w=25.3u l=25.3u
xc2b_ri grefi vssa cap_cmim w=12.9u l=12.9u
xr1_ri vcm grefi vssa rhigh w=0.5u l=500u
xr2_ri grefi vatt vssa rhigh w=0.5u l=187u
xc1_rq vcm grefq cap_cmim w=12.9u l=12.9u
xc1b_rq vcm grefq cap_cmim w=12.9u l=12.9u
xc1c_rq vcm grefq cap_cmim w=12.9u l=12.9u
xc2_rq grefq vssa cap_cmim w=25.3u l=25.3u
xc2b_rq grefq vssa cap_cmim w=12.9u l=12.9u
xr1_rq vcm grefq vssa rhigh w=0.5u l=500u
xr2_rq grefq vatt vssa rhigh w=0.5u l=187u

* wake clamps: outi at vcm + 200 mV, outq at vcm
xsw_in outi clamp vclampi vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; wide, vgs is small at ss and 1.08 V
xsw_ip outi clampb vclampi vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; as xsw_in
xsw_qn outq clamp vcm vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; as xsw_in
xsw_qp outq clampb vcm vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; as xsw_in

* wire load
xcw_i outi vssa cparasitic c=150f
xcw_q outq vssa cparasitic c=150f
.ends integrators
