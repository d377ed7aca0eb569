.subckt regenerative_ota vdda vssa in ref out ireg vagc vagcref clamp clampb pd pdb

* tail bias
* Thick-oxide mirrors, because a thin-oxide diode sits at 0.15 to 0.3 V while its copies see 0.45 to 0.55 V, and in
* weak inversion that drain difference copied the tail 1.8 times high at the low end and 1.14 times at full scale.
xmd ireg ireg vssa vssa sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u   ; receives ireg, the density of the integrators' tail diode, so the converter sees one drain voltage on itune and iregen
xmd_off ireg pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the gate at ground

* steering pair, vagc against vagcref
* Weak inversion up to the full-scale tail (below 70 nA a square at 11 uA a device), so the split is
* tanh(dv/2nUT) at every tuning current. The loss outgrows the regeneration toward the top of the range, so the
* split alone settles 10 mV higher at vtune 0.9 V than at 0.2 V. xrs_b degenerates the reference side only, and its
* drop, which grows with the tail, moves the balance down by the same amount at the top.
xms_a sa vagc ss vssa sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u   ; wide and short for weak inversion, 10 um fingers
xrs_b sbs ss vssa rppd w=1u l=11.2u   ; 2.9 kohm, see above
xms_b sb vagcref sbs vssa sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u   ; as xms_a
xmst ss ireg st vssa sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u   ; 1:1 of xmd, wide for vds at ss_cold with vagcref at 0.64 V
* The steering and pair tail nodes float between off devices in power-down, and with thick-oxide mirrors under
* them the operating point at ss_cold found no solution. Each is pulled up to vdda, where the drains above them
* rest, because a pull-down let the wide steering pair leak 1.5 uA a device at ff_hot.
xss_on ss pdb vdda vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; narrow and longer than minimum, leaks little into the tail while awake
xmst_sw st clampb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; short switch, off while clamped, narrow for leakage
xpa sa sa psd vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u   ; wide, keeps sa high enough for xms_a at 1.08 V
xpb sb sb psd vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u   ; as xpa
xpsd_sw psd pd vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; short switch, narrow for leakage, 10 mV at 30 uA
xpa_off sa clampb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the diode off
xpb_off sb clampb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the diode off

* split currents to the pair tails
xpa2 na sa psm vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u   ; 1:1 of xpa
xpb2 nb sb psm vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u   ; 1:1 of xpb
* short switches above the wide pmos, so that they do not leak across the supply in power-down
xpsm_sw psm pd vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; as xpsd_sw, the same drop as the diodes see
xna na na vssa vssa sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u   ; tail mirror diode, as xmd
xnb nb nb vssa vssa sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u   ; as xna
xna_off na clamp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the mirror off
xnb_off nb clamp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the mirror off
xta tsa na ta vssa sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u   ; 1:1 of xna
xtb tsb nb tb vssa sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u   ; 1:1 of xnb
* short switches under the tails, because a long nmos stack alone leaks about 60 nA at ff, 85 C
xta_sw ta clampb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; short switch, off while clamped, narrow for leakage
xtb_sw tb clampb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xta_sw
xtsa_on tsa pdb vdda vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as xss_on
xtsb_on tsb pdb vdda vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as xss_on

* pair a regenerates, pair b damps, drains crossed
* Weak inversion over the range. A pair with 5.7 times the w/l at the same area moved the balance by less than 2 mV.
* w*l is kept at 16 um2, because the gates load the integrators' attenuators.
xma_in d2 in tsa vssa sg13_lv_nmos w=24u l=0.67u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u   ; w/l 36 at the gate area the attenuators were trimmed for
xma_ref d1 ref tsa vssa sg13_lv_nmos w=24u l=0.67u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u   ; as xma_in
xmb_in d1 in tsb vssa sg13_lv_nmos w=24u l=0.67u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u   ; as xma_in
xmb_ref d2 ref tsb vssa sg13_lv_nmos w=24u l=0.67u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u   ; as xma_in

* loads and output, b = 1.5
xp1 d1 d1 pl vdda sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u   ; diode, keeps the pair out of triode at 1.08 V
xp2 d2 d2 pl vdda sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u   ; as xp1
xpl_sw pl pd vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; as xpsd_sw
xp1_off d1 clampb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the diode off
xp2_off d2 clampb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the diode off
xp3 n3 d1 po vdda sg13_lv_pmos w=24u l=0.5u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u   ; three units for b = 1.5, small-signal reach three to five times the loss
xp4 out d2 po vdda sg13_lv_pmos w=24u l=0.5u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u   ; as xp3
xpo_sw po pd vdda vdda sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u   ; as xpsd_sw, 1.5 times the current of xpl_sw
xn3 n3 n3 vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; long, keeps its vgs near vcm
xn4 out n3 vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; as xn3
xn3_off n3 clamp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the mirror off
.ends regenerative_ota

.subckt regenerative_pair vdda vssa outi outq gi gq grefi grefq iregen_i iregen_q vagc vagcref pd clamp clampb pdb
xreg_i vdda vssa gi grefi outi iregen_i vagc vagcref clamp clampb pd pdb regenerative_ota
xreg_q vdda vssa gq grefq outq iregen_q vagc vagcref clamp clampb pd pdb regenerative_ota
.ends regenerative_pair
