.subckt integrators vdda vssa outi outq gi gq grefi grefq vcm vatt vclampi itune_i itune_q pd clamp clampb

* tail bias
xmd_i itune_i itune_i vssa vssa sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u   ; itune 1:5 to the tail
xmd_q itune_q itune_q vssa vssa sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u   ; as xmd_i
xmd_i_off itune_i pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the gate at ground
xmd_q_off itune_q pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the gate at ground

* ota1 integrates outq into outi, ota2 integrates -outi into outq
xota1 vdda vssa gq grefq outi itune_i clamp clampb d1_i d2_i integrator_ota
xota2 vdda vssa grefi gi outq itune_q clamp clampb d1_q d2_q integrator_ota

* tail neutralization
* The common source follows half the driven gate, and the tail's gate-drain capacitance couples it into the 1:5
* mirror gate, which modulates the tail current at the signal frequency and makes second harmonic of opposite sign
* in the two otas. The diode of the driven side swings against the common source, so a capacitor of about five
* times the tail's overlap from it into the mirror gate cancels the coupling.
xcn_i d2_i itune_i cap_cmim w=10u l=10u
xcn_q d1_q itune_q cap_cmim w=10u l=10u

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
xc1_i gi outi cap_cmim w=12.9u l=12.9u
xc1b_i gi outi cap_cmim w=12.9u l=12.9u
xc1c_i gi outi cap_cmim w=12.9u l=12.9u
xc2_i gi vssa cap_cmim w=25.3u l=25.3u
xc2b_i gi vssa cap_cmim w=12.9u l=12.9u
xr1_i outi gi vssa rhigh w=0.5u l=500u
xr2_i gi vatt vssa rhigh w=0.5u l=250u
xc1_q gq outq cap_cmim w=12.9u l=12.9u
xc1b_q gq outq cap_cmim w=12.9u l=12.9u
xc1c_q gq outq cap_cmim w=12.9u l=12.9u
xc2_q gq vssa cap_cmim w=25.3u l=25.3u
xc2b_q gq vssa cap_cmim w=12.9u l=12.9u
xr1_q outq gq vssa rhigh w=0.5u l=500u
xr2_q gq vatt vssa rhigh w=0.5u l=250u

* reference dividers from vcm, built like the signal arms so that wake transients cancel
xc1_ri grefi vcm cap_cmim w=12.9u l=12.9u
xc1b_ri grefi vcm cap_cmim w=12.9u l=12.9u
xc1c_ri grefi vcm cap_cmim w=12.9u l=12.9u
xc2_ri grefi vssa cap_cmim w=25.3u l=25.3u
xc2b_ri grefi vssa cap_cmim w=12.9u l=12.9u
xr1_ri vcm grefi vssa rhigh w=0.5u l=500u
xr2_ri grefi vatt vssa rhigh w=0.5u l=250u
xc1_rq grefq vcm cap_cmim w=12.9u l=12.9u
xc1b_rq grefq vcm cap_cmim w=12.9u l=12.9u
xc1c_rq grefq vcm cap_cmim w=12.9u l=12.9u
xc2_rq grefq vssa cap_cmim w=25.3u l=25.3u
xc2b_rq grefq vssa cap_cmim w=12.9u l=12.9u
xr1_rq vcm grefq vssa rhigh w=0.5u l=500u
xr2_rq grefq vatt vssa rhigh w=0.5u l=250u

* wake clamps: outi at vcm + 200 mV, outq at vcm
xsw_in outi clamp vclampi vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; wide, vgs is small at ss and 1.08 V
xsw_ip outi clampb vclampi vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; as xsw_in
xsw_qn outq clamp vcm vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; as xsw_in
xsw_qp outq clampb vcm vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; as xsw_in

.ends integrators
