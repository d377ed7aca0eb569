.subckt amplitude_control vdda vssa vref outi outq ib_amp iregen_i iregen_q pd pdb clamp clampb vcm vcmf vclampi vatt vagc vagcref vagcref_rc

* string top switches
* Their wells sit on vref and their common gate is pulled to vref through rhigh, so that they stay off whenever
* vdda is absent. The bottom ends stay on vssa, so every tap rests at ground in power-down.
xrsg vref sgate vssa rhigh w=0.5u l=735u   ; 2 mohm, 0.5 uA from vref while awake
xsg_n sgate pdb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pulls the gates down only while awake

* string a: clamp level and vcm, 20 units of 9.4 kohm
xsa_top vref sgate sa_top vref sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; ron below 0.5% of the string
xra1 sa_top a1 vssa rppd w=1u l=36u
xra2 a1 a2 vssa rppd w=1u l=36u
xra3 a2 a3 vssa rppd w=1u l=36u
xra4 a3 a4 vssa rppd w=1u l=36u
xra5 a4 vclampi vssa rppd w=1u l=36u
* the crest replica sits 0.8 unit below vclampi, see the detector notes below
xra6a vclampi vcrest vssa rppd w=1u l=28.8u
xra6b vcrest a6 vssa rppd w=1u l=7.2u
xra7 a6 a7 vssa rppd w=1u l=36u
xra8 a7 a8 vssa rppd w=1u l=36u
xra9 a8 vcm vssa rppd w=1u l=36u
xra10 vcm a10 vssa rppd w=1u l=36u
xra11 a10 a11 vssa rppd w=1u l=36u
xra12 a11 a12 vssa rppd w=1u l=36u
xra13 a12 a13 vssa rppd w=1u l=36u
xra14 a13 a14 vssa rppd w=1u l=36u
xra15 a14 a15 vssa rppd w=1u l=36u
xra16 a15 a16 vssa rppd w=1u l=36u
xra17 a16 a17 vssa rppd w=1u l=36u
xra18 a17 a18 vssa rppd w=1u l=36u
xra19 a18 a19 vssa rppd w=1u l=36u
xra20 a19 vssa vssa rppd w=1u l=36u

* string b: attenuator bias and trough replica level
xsb_top vref sgate sb_top vref sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xsa_top
xrb1 sb_top b1 vssa rppd w=1u l=36u
xrb2 b1 b2 vssa rppd w=1u l=36u
xrb3 b2 b3 vssa rppd w=1u l=36u
xrb4 b3 b4 vssa rppd w=1u l=36u
* vatt sits half a unit above 0.75 VREF, where the integrator tail and its PMOS load have equal headroom at the
* full-scale bound with ss devices and low resistors
xrb5a b4 vatt vssa rppd w=1u l=18u
xrb5b vatt b5 vssa rppd w=1u l=18u
xrb6 b5 b6 vssa rppd w=1u l=36u
xrb7 b6 b7 vssa rppd w=1u l=36u
xrb8 b7 b8 vssa rppd w=1u l=36u
xrb9 b8 b9 vssa rppd w=1u l=36u
xrb10 b9 b10 vssa rppd w=1u l=36u
xrb11 b10 b11 vssa rppd w=1u l=36u
xrb12 b11 b12 vssa rppd w=1u l=36u
* the trough replica sits 0.54 unit above 0.35 VREF
xrb13a b12 vrep vssa rppd w=1u l=16.56u
xrb13b vrep b13 vssa rppd w=1u l=19.44u
xrb14 b13 b14 vssa rppd w=1u l=36u
xrb15 b14 b15 vssa rppd w=1u l=36u
xrb16 b15 b16 vssa rppd w=1u l=36u
xrb17 b16 b17 vssa rppd w=1u l=36u
xrb18 b17 b18 vssa rppd w=1u l=36u
xrb19 b18 b19 vssa rppd w=1u l=36u
xrb20 b19 vssa vssa rppd w=1u l=36u

* string c: steering reference and wake preset
* The preset is 15.84 squares above vagcref, 21.6 mV at 1 V. The settled vagc sits 14 to 20 mV above vagcref
* at tt, ss_cold and ff_hot but 25 to 29 mV at ss_hot, where a preset short of the balance let the wake fall
* to 170 mV and READY come before settling.
xsc_top vref sgate sc_top vref sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xsa_top
xrc1 sc_top c1 vssa rppd w=1u l=36u
xrc2 c1 c2 vssa rppd w=1u l=36u
xrc3 c2 c3 vssa rppd w=1u l=36u
xrc4 c3 c4 vssa rppd w=1u l=36u
xrc5 c4 c5 vssa rppd w=1u l=36u
xrc6 c5 c6 vssa rppd w=1u l=36u
xrc7 c6 vpreset vssa rppd w=1u l=33.36u
xrc8 vpreset vagcref vssa rppd w=1u l=15.84u
xrc9 vagcref c7 vssa rppd w=1u l=36u
xrc10 c7 c8 vssa rppd w=1u l=36u
xrc11 c8 c9 vssa rppd w=1u l=36u
xrc12 c9 c10 vssa rppd w=1u l=36u
xrc13 c10 c11 vssa rppd w=1u l=36u
xrc14 c11 c12 vssa rppd w=1u l=36u
xrc15 c12 c13 vssa rppd w=1u l=36u
xrc16 c13 c14 vssa rppd w=1u l=36u
xrc17 c14 c15 vssa rppd w=1u l=36u
xrc18 c15 c16 vssa rppd w=1u l=36u
xrc19 c16 c17 vssa rppd w=1u l=36u
xrc20 c17 c18 vssa rppd w=1u l=36u
xrc21 c18 vssa vssa rppd w=1u l=36u

* tap decoupling
xcd_vclampi vclampi vssa cap_cmim w=25.8u l=25.8u
xcd_vcrest vcrest vssa cap_cmim w=25.8u l=25.8u
xcd_vcm vcm vssa cap_cmim w=25.8u l=25.8u
xcd_vatt vatt vssa cap_cmim w=25.8u l=25.8u
xcd_vrep vrep vssa cap_cmim w=25.8u l=25.8u
xcd_vagcref vagcref vssa cap_cmim w=25.8u l=25.8u
xcd_vpreset vpreset vssa cap_cmim w=25.8u l=25.8u

* bias: ib_amp into five units, 0.4 uA a unit
xmb0a ib_amp ib_amp vssa vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xmb0b ib_amp ib_amp vssa vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xmb0c ib_amp ib_amp vssa vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xmb0d ib_amp ib_amp vssa vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xmb0e ib_amp ib_amp vssa vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xmb0_off ib_amp pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the gate at ground

* pmos units of 0.1 uA
xmb1 pb1 ib_amp mb1s vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; one unit, 0.4 uA
xmb1_sw mb1s pdb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; short switch in the branch
xpb1a pb1 pb1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit, four take 0.4 uA
xpb1b pb1 pb1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpb1c pb1 pb1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpb1d pb1 pb1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpb1_off pb1 pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the diode off

* bleed reference, a fixed unit plus a copy of the regenerative tail
* The bleed grows with the tuning current, so the droop between peaks stays near 20 mV over the range and
* the detector pole stays above the loop crossover, which grows with the loss.
xbl_t pbl iregen_i blt_s vssa sg13_hv_nmos w=3.6u l=1u ng=1 as=1.22p ad=1.22p ps=7.88u pd=7.88u   ; thick oxide as the regenerative tail diode, 1/13 of it
xbl_t_sw blt_s pdb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; short switch in the branch
xbl_f pbl ib_amp blf_s vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; one unit, 0.4 uA
xbl_f_sw blf_s pdb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; short switch in the branch
xpbla pbl pbl vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit, four share the reference
xpblb pbl pbl vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpblc pbl pbl vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpbld pbl pbl vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpbl_off pbl pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the diode off
xbl_sw bl_src pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; short switch for every bleed source
xnbl_p nbl pbl bl_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit into the nmos bleed diode
xnbl nbl nbl vssa vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit diode for the crest bleeds
xnbl_off nbl pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the gate at ground

* crest detector on outi and outq, five units each against a replica of 2.5 units
* With ten detector units against 2.5 the conduction offset of a 200 mV sine stays within a few millivolts from
* -40 to 85 C, while ten against one moved it by 16 mV over that range. The offset and the droop between peaks
* then read 35 to 40 mV low on each hold at every corner and frequency, so the crest replica sits 0.8 unit of
* string a (40 mV at VREF = 1 V) below vclampi and the trough replica 0.54 unit above 0.35 VREF. The replicas see
* the body effect of the detectors at balance.
xcsup csup pd vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; short switch, drains of the crest followers, narrow for leakage
xcdi1 csup outi crest vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit, 8 um2 for about 2 mV of mismatch
xcdi2 csup outi crest vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xcdi3 csup outi crest vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xcdi4 csup outi crest vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xcdi5 csup outi crest vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xcdq1 csup outq crest vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xcdq2 csup outq crest vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xcdq3 csup outq crest vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xcdq4 csup outq crest vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xcdq5 csup outq crest vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xcrep csup vcrest crest_rep vssa sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 2.5 units against ten detector units
xcbl crest nbl cbl_s vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; bleed unit
xcbl_sw cbl_s pdb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; short switch in the branch
xcrbl crest_rep nbl crbl_s vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; bleed unit, as xcbl
xcrbl_sw crbl_s pdb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as xcbl_sw
xcd_off crest pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the node at ground
xcr_off crest_rep pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the node at ground
xch_c crest vssa cap_cmim w=28.9u l=28.9u   ; 1.25 pF hold, the pole near 500 kHz at 2 MHz
xcr_c crest_rep vssa cap_cmim w=12.9u l=12.9u   ; 0.25 pF, the replica only filters

* trough detector on outi and outq, the same ratio
* body tied to source in its own well, so the conduction offset follows the replica exactly
xtdi1 trough outi vssa trough sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit, 8 um2 for about 2 mV of mismatch
xtdi2 trough outi vssa trough sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xtdi3 trough outi vssa trough sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xtdi4 trough outi vssa trough sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xtdi5 trough outi vssa trough sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xtdq1 trough outq vssa trough sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xtdq2 trough outq vssa trough sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xtdq3 trough outq vssa trough sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xtdq4 trough outq vssa trough sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xtdq5 trough outq vssa trough sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
xtrep trough_rep vrep vssa trough_rep sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; as xcrep
xtbl trough pbl bl_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; bleed unit
xtrbl trough_rep pbl bl_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; bleed unit, as xtbl
xtd_off trough pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the node at ground
xtr_off trough_rep pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the node at ground
xch_t trough vssa cap_cmim w=28.9u l=28.9u   ; as xch_c
xcr_t trough_rep vssa cap_cmim w=12.9u l=12.9u   ; 0.25 pF, settles from ground before release
* 1 uA precharge while clamped, because the bleed alone would take several microseconds to lift the hold from ground
xpre1 pre_det pd vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; short switch, off in power-down
xpre2 pre_src clampb pre_det vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; short switch, on while clamped
xpre_u1 trough pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpre_u2 trough pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpre_u3 trough pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpre_u4 trough pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpre_u5 trough pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpre_u6 trough pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpre_u7 trough pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpre_u8 trough pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpre_u9 trough pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpre_u10 trough pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit

* error currents, 50 nA and 10 nA units
* The nanoampere nmos devices are thick oxide. A thin-oxide nmos at a few nA copies 11 to 60% high for 0.3 V
* more drain voltage even at L = 16 um, and in the error amplifier that tied the balance to vdda and to the hot
* corners. Thick oxide at L = 4 um moves less than 1% for the same step, and thin-oxide pmos about 0.3%.
xme1 pe1 ib_amp me1_s vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; one unit, 0.4 uA
xme1_sw me1_s pdb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; short switch in the branch
xpe1a pe1 pe1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit, eight take 0.4 uA
xpe1b pe1 pe1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpe1c pe1 pe1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpe1d pe1 pe1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpe1e pe1 pe1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpe1f pe1 pe1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpe1g pe1 pe1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpe1h pe1 pe1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpe1_off pe1 pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the diode off
xne1_p ne1 pe1 ne1_s vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; one unit, 50 nA
xne1_sw ne1_s pd vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; short switch in the branch
xne1a ne1 ne1 vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit, five take 50 nA
xne1b ne1 ne1 vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xne1c ne1 ne1 vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xne1d ne1 ne1 vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xne1e ne1 ne1 vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xne1_off ne1 pd vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum thick oxide, leaks little at 85 C
xpe2_n1 pe2 ne1 pe2_s vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; two units, 20 nA
xpe2_n2 pe2 ne1 pe2_s vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpe2_sw pe2_s pdb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; short switch in the branch
xpe2a pe2 pe2 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit, three share it
xpe2b pe2 pe2 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xpe2c pe2 pe2 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
* A thin-oxide pmos of minimum size leaks about 1 nA at ff, 85 C, a tenth of this diode's current.
xpe2_off pe2 pdb vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum thick oxide, holds the diode off

* agc error amplifier: trough pair and crest pair summed into one load
* The crest followers pass the centre with the body-effect gain 1/n, and the crest pair is folded through nmos
* mirrors, because its drains would otherwise sit above its sources at 1.08 V. Equal tails of 20 nA cancel a
* shift of the centre to 0.08 or less at every corner (detector bench).
* Every device that carries the error current either sees equal drain voltages on both sides at balance or
* is thick-oxide nmos or long pmos, so the balance follows the detectors alone.
xen1 ex1 trough en_s vssa sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; thick oxide, its drains sit at ex and vagc; w*l 16 um2 for offset
* switches into ex, because in power-down ex sits at vdda and vagc at ground, and the pairs and the fold
* mirror would leak between them
xen1_sw ex clampb ex1 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; short switch, off while clamped
xen2 vagc trough_rep en_s vssa sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xen1
xent1 en_s ne1 ent_s vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; two units, 20 nA
xent2 en_s ne1 ent_s vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xent_sw ent_s clampb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; short switch, off while clamped
xept1 ep_s pe2 ept_s vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; three units as the diode, 20 nA
xept2 ep_s pe2 ept_s vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xept3 ep_s pe2 ept_s vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xept_sw ept_s clamp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; short switch, off while clamped
xep1 fy crest_rep ep_s vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; w*l 8 um2 for about 2 mV of offset
xep2 fx crest ep_s vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xep1
xfx fx fx vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; thick oxide, its copies sit at ex and vagc; fold pole near 300 kHz
xfx2 ex fx fx2_s vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as xfx
xfx2_sw fx2_s clampb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; short switch, off while clamped
xfy fy fy vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as xfx
xfy2 vagc fy vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as xfx
* thick-oxide holds on the nanoampere nodes, because a thin-oxide one leaks 0.4 nA at ff, 85 C
xfx_off fx clamp vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum thick oxide, holds the mirror off
xfy_off fy clamp vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as xfx_off
* the load diode stands at 0.23 V or more at ff, 85 C, so it stays saturated and copies within 0.5%
xel1 ex ex vdda vdda sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; long and narrow
xel2 vagc ex vdda vdda sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as xel1
xel_off ex clampb vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum thick oxide, holds the diode off

* pi network, zero below the crossover at the bottom of the range
* the capacitor returns to vagcref, so that a step of vref moves vagc with its reference and leaves the
* regeneration alone
* The last few percent of the wake settle with a time constant of C/Gm times the rise of the settled vagc per
* volt of amplitude, about 15 us at ss_hot with 10 nA tails. The tails are doubled to halve it, and xrz is cut
* to 375 kohm, so the proportional gain is 1.5 times that of 10 nA and 500 kohm. The full gain gave 26% overshoot
* on the agc bench at tt, and 250 kohm left the wake at the bottom of the range ringing at ss_hot.
xrz vagc vint vssa rhigh w=0.5u l=138u   ; 375 kohm, with the steering gates the ripple pole is near 1.3 MHz
* The steering reference passes the same resistance into the same gate load, because a step of vref moves vint
* and vagcref at once but reaches vagc only through xrz, and for that 0.2 us the regeneration would be off.
xrzr vagcref vagcref_rc vssa rhigh w=0.5u l=138u   ; as xrz
xcagc vint vagcref cap_cmim w=100u l=100u   ; 15 pF, zero near 28 kHz

* wake preset of the integrator state
xsp_n vint clamp vpreset vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; small, the preset node only leaks
xsp_p vint clampb vpreset vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as xsp_n
xsq_n vagc clamp vpreset vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as xsp_n
xsq_p vagc clampb vpreset vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as xsp_n

* filtered centre for the reference arms
* The filter carries no dc current, because the arms draw about 0.2 uA and would shift the centre by tens of
* millivolts through 2.5 mohm. A switch shorts it while clamped, so the wake is unchanged.
xrf vcm vcm_rc vssa rhigh w=0.5u l=919u   ; 2.5 mohm
xcf vcm_rc vssa cap_cmim w=36.5u l=36.5u   ; 2 pF, 5 us with xrf
xsf_n vcm clamp vcm_rc vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; bypass while clamped
xsf_p vcm clampb vcm_rc vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as xsf_n

* unity-gain follower, nmos input because 0.55 V leaves no room for a pmos pair at 1.08 V
xfa fa vcm_rc fs vssa sg13_lv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; long, low threshold; 64 um2 for about 0.5 mV of offset
xfb vcmf vcmf fs vssa sg13_lv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; as xfa
xft1 fs ib_amp ft_s vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit, four take 1.6 uA
xft2 fs ib_amp ft_s vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xft3 fs ib_amp ft_s vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xft4 fs ib_amp ft_s vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xft_sw ft_s pdb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; short switch in the branch
xfpa fa fa fp_s vdda sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; mirror load
xfpb vcmf fa fp_s vdda sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; as xfpa
xfp_sw fp_s pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; short switch in the branch
xfp_off fa pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the gate at ground behind the open switch
* three units of 50 nA take most of the arms' current, so the follower runs near balance
xfcd_p fcd pb1 fc_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; one unit, 0.1 uA
xfc_sw fc_src pd vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; short switch in the branch
xfcda fcd fcd vssa vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit, two share 0.1 uA
xfcdb fcd fcd vssa vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xfcd_off fcd pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds the gate at ground
xfc1 vcmf fcd fc_s vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xfc2 vcmf fcd fc_s vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xfc3 vcmf fcd fc_s vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; unit
xfc_nsw fc_s pdb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; short switch in the branch
xfo_off vcmf pd vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; holds the output at ground in power-down
xcfo vcmf vssa cap_cmim w=36.5u l=36.5u   ; 2 pF, dominant pole of the follower
* string tap onto vcmf while clamped
* The follower alone slews the clamped OUTQ and its own 2 pF too slowly at ss_cold, so OUTQ was still
* 60 mV below the centre at release.
xsvf_n vcm clamp vcmf vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; about 46 kohm of string behind it, so the switch is small
xsvf_p vcm clampb vcmf vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; as xsvf_n
.ends amplitude_control
