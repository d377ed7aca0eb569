.subckt regenerative_ota vdda vssa in ref out ireg vagc vagcref clamp clampb pd

* regen tail bias, sized for the full-scale tuning current of 22 uA
xmd ireg ireg vssa vssa sg13_lv_nmos w=8u l=2u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; receives ireg, 22 uA at full scale
xmd_off ireg pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the gate at ground

* steering pair, vagc against vagcref
* long so that the split moves gently with vagc: loop gain and ripple sensitivity stay low
xms_a sa vagc ss vssa sg13_lv_nmos w=2u l=4u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u   ; long, so the split moves gently with vagc
xms_b sb vagcref ss vssa sg13_lv_nmos w=2u l=4u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u   ; as xms_a
xmst ss ireg st vssa sg13_lv_nmos w=8u l=2u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u     ; 1:1 of ireg
xmst_sw st clampb vssa vssa sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; short switch, off while clamped
xpa sa sa vdda vdda sg13_lv_pmos w=8u l=1u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; diode for the split current up to 22 uA
xpb sb sb vdda vdda sg13_lv_pmos w=8u l=1u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; as xpa
xpa_off sa clampb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the diode off
xpb_off sb clampb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the diode off

* split currents to the pair tails
xpa2 na sa vdda vdda sg13_lv_pmos w=8u l=1u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; 1:1 of xpa
xpb2 nb sb vdda vdda sg13_lv_pmos w=8u l=1u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; 1:1 of xpb
xna na na vssa vssa sg13_lv_nmos w=8u l=2u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; as xmd
xnb nb nb vssa vssa sg13_lv_nmos w=8u l=2u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; as xmd
xna_off na clamp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the mirror off
xnb_off nb clamp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the mirror off
xta tsa na ta vssa sg13_lv_nmos w=8u l=2u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; 1:1 of xna
xtb tsb nb tb vssa sg13_lv_nmos w=8u l=2u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; 1:1 of xnb
* short switches under the tails, because a long nmos stack alone leaks about 60 nA at ff, 85 C
xta_sw ta clampb vssa vssa sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; short switch, off while clamped
xtb_sw tb clampb vssa vssa sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; as xta_sw

* pair a regenerates, pair b damps, drains crossed
xma_in d2 in tsa vssa sg13_lv_nmos w=8u l=2u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; w*l 16 um2, sized for 11 uA a device at full scale
xma_ref d1 ref tsa vssa sg13_lv_nmos w=8u l=2u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; as xma_in
xmb_in d1 in tsb vssa sg13_lv_nmos w=8u l=2u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; as xma_in
xmb_ref d2 ref tsb vssa sg13_lv_nmos w=8u l=2u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; as xma_in

* loads and output, b = 2
xp1 d1 d1 vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7u pd=8.7u   ; diode, carries half of ireg
xp2 d2 d2 vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7u pd=8.7u   ; as xp1
xp1_off d1 clampb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the diode off
xp2_off d2 clampb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the diode off
xp3 n3 d1 vdda vdda sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; twice xp1 for b = 2
xp4 out d2 vdda vdda sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.7u pd=16.7u   ; twice xp2 for b = 2
xn3 n3 n3 vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u   ; long, keeps its vgs near vcm
xn4 out n3 vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u   ; as xn3
xn3_off n3 clamp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the mirror off
.ends regenerative_ota

.subckt regenerative_pair vdda vssa outi outq gi gq grefi grefq iregen_i iregen_q vagc vagcref pd clamp clampb
xreg_i vdda vssa gi grefi outi iregen_i vagc vagcref clamp clampb pd regenerative_ota
xreg_q vdda vssa gq grefq outq iregen_q vagc vagcref clamp clampb pd regenerative_ota
.ends regenerative_pair
