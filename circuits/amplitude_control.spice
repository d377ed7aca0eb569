.subckt amplitude_control vdda vssa vref outi outq ib_amp pd pdb clamp clampb vcm vclampi vatt vagc vagcref

* string a: clamp level and vcm, 20 units of 10 kohm
xsa_top vref pd sa_top vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; opened in power-down, ron below 0.5% of the string
xra1 sa_top a1_sa vssa rppd w=1u l=36u
xra2 a1_sa a2_sa vssa rppd w=1u l=36u
xra3 a2_sa a3_sa vssa rppd w=1u l=36u
xra4 a3_sa a4_sa vssa rppd w=1u l=36u
xra5 a4_sa vclampi vssa rppd w=1u l=36u
xra6 vclampi a1_vclampi vssa rppd w=1u l=36u
xra7 a1_vclampi a2_vclampi vssa rppd w=1u l=36u
xra8 a2_vclampi a3_vclampi vssa rppd w=1u l=36u
xra9 a3_vclampi vcm vssa rppd w=1u l=36u
xra10 vcm a1_vcm vssa rppd w=1u l=36u
xra11 a1_vcm a2_vcm vssa rppd w=1u l=36u
xra12 a2_vcm a3_vcm vssa rppd w=1u l=36u
xra13 a3_vcm a4_vcm vssa rppd w=1u l=36u
xra14 a4_vcm a5_vcm vssa rppd w=1u l=36u
xra15 a5_vcm a6_vcm vssa rppd w=1u l=36u
xra16 a6_vcm a7_vcm vssa rppd w=1u l=36u
xra17 a7_vcm a8_vcm vssa rppd w=1u l=36u
xra18 a8_vcm a9_vcm vssa rppd w=1u l=36u
xra19 a9_vcm a10_vcm vssa rppd w=1u l=36u
xra20 a10_vcm sa_bot vssa rppd w=1u l=36u
xsa_bot sa_bot pdb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; opens the string in power-down

* string b: attenuator bias and replica level
xsb_top vref pd sb_top vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; as xsa_top
xrb1 sb_top b1_sb vssa rppd w=1u l=36u
xrb2 b1_sb b2_sb vssa rppd w=1u l=36u
xrb3 b2_sb b3_sb vssa rppd w=1u l=36u
xrb4 b3_sb b4_sb vssa rppd w=1u l=36u
xrb5 b4_sb vatt vssa rppd w=1u l=36u
xrb6 vatt b1_vatt vssa rppd w=1u l=36u
xrb7 b1_vatt b2_vatt vssa rppd w=1u l=36u
xrb8 b2_vatt b3_vatt vssa rppd w=1u l=36u
xrb9 b3_vatt b4_vatt vssa rppd w=1u l=36u
xrb10 b4_vatt b5_vatt vssa rppd w=1u l=36u
xrb11 b5_vatt b6_vatt vssa rppd w=1u l=36u
xrb12 b6_vatt b7_vatt vssa rppd w=1u l=36u
xrb13 b7_vatt vrep vssa rppd w=1u l=36u
xrb14 vrep b1_vrep vssa rppd w=1u l=36u
xrb15 b1_vrep b2_vrep vssa rppd w=1u l=36u
xrb16 b2_vrep b3_vrep vssa rppd w=1u l=36u
xrb17 b3_vrep b4_vrep vssa rppd w=1u l=36u
xrb18 b4_vrep b5_vrep vssa rppd w=1u l=36u
xrb19 b5_vrep b6_vrep vssa rppd w=1u l=36u
xrb20 b6_vrep sb_bot vssa rppd w=1u l=36u
xsb_bot sb_bot pdb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; as xsa_bot

* string c: steering reference and wake preset 50 mV above it, near the settled vagc at 2 MHz
xsc_top vref pd sc_top vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; as xsa_top
xrc1 sc_top c1_sc vssa rppd w=1u l=36u
xrc2 c1_sc c2_sc vssa rppd w=1u l=36u
xrc3 c2_sc c3_sc vssa rppd w=1u l=36u
xrc4 c3_sc vpreset vssa rppd w=1u l=36u
xrc5 vpreset vagcref vssa rppd w=1u l=36u
xrc6 vagcref c1_vagcref vssa rppd w=1u l=36u
xrc7 c1_vagcref c2_vagcref vssa rppd w=1u l=36u
xrc8 c2_vagcref c3_vagcref vssa rppd w=1u l=36u
xrc9 c3_vagcref c4_vagcref vssa rppd w=1u l=36u
xrc10 c4_vagcref c5_vagcref vssa rppd w=1u l=36u
xrc11 c5_vagcref c6_vagcref vssa rppd w=1u l=36u
xrc12 c6_vagcref c7_vagcref vssa rppd w=1u l=36u
xrc13 c7_vagcref c8_vagcref vssa rppd w=1u l=36u
xrc14 c8_vagcref c9_vagcref vssa rppd w=1u l=36u
xrc15 c9_vagcref c10_vagcref vssa rppd w=1u l=36u
xrc16 c10_vagcref c11_vagcref vssa rppd w=1u l=36u
xrc17 c11_vagcref c12_vagcref vssa rppd w=1u l=36u
xrc18 c12_vagcref c13_vagcref vssa rppd w=1u l=36u
xrc19 c13_vagcref c14_vagcref vssa rppd w=1u l=36u
xrc20 c14_vagcref sc_bot vssa rppd w=1u l=36u
xsc_bot sc_bot pdb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; as xsa_bot

* tap decoupling
xcd_vclampi vclampi vssa cap_cmim w=25.8u l=25.8u
xcd_vcm vcm vssa cap_cmim w=25.8u l=25.8u
xcd_vatt vatt vssa cap_cmim w=25.8u l=25.8u
xcd_vrep vrep vssa cap_cmim w=25.8u l=25.8u
xcd_vagcref vagcref vssa cap_cmim w=25.8u l=25.8u
xcd_vpreset vpreset vssa cap_cmim w=25.8u l=25.8u

* bias: ib_amp into a unit diode stack
xmb0a nb0 nb0 vssa vssa sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; five units take 2 uA
xmb0b nb0 nb0 vssa vssa sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xmb0c nb0 nb0 vssa vssa sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xmb0d nb0 nb0 vssa vssa sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xmb0e nb0 nb0 vssa vssa sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xmb0_off nb0 pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the gate at ground
rb0 ib_amp nb0 1

* bleed sources, 0.1 uA a unit
xmb1 pb1 nb0 mb1s vssa sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u    ; one unit, 0.4 uA
xmb1_sw mb1s pdb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; short switch in the branch
xpb1a pb1 pb1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit, four take 0.4 uA
xpb1b pb1 pb1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xpb1c pb1 pb1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xpb1d pb1 pb1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xpb1_off pb1 pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the diode off
xpbl_det1 pdet pb1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; detector bleed, two units
xpbl_det2 pdet pb1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xpbl_rep1 prep pb1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; replica bleed, the same two units
xpbl_rep2 prep pb1 vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit

* trough detector on outi and outq, each device three replica units
* body tied to source in its own well, so the conduction offset follows the replica exactly
xmdi1 pdet outi vssa pdet sg13_lv_pmos w=4u l=2u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; unit, 8 um2 for about 2 mV of mismatch
xmdi2 pdet outi vssa pdet sg13_lv_pmos w=4u l=2u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; unit
xmdi3 pdet outi vssa pdet sg13_lv_pmos w=4u l=2u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; unit
xmdq1 pdet outq vssa pdet sg13_lv_pmos w=4u l=2u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; unit
xmdq2 pdet outq vssa pdet sg13_lv_pmos w=4u l=2u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; unit
xmdq3 pdet outq vssa pdet sg13_lv_pmos w=4u l=2u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; unit
xch pdet vssa cap_cmim w=51.6u l=51.6u    ; 4 pF hold, 12 mV droop between troughs at 0.2 uA
* 1 uA precharge while clamped, because the bleed alone takes 25 us to charge the hold capacitor from
* ground and the agc would read a huge amplitude at release
xpre1 pre_det pd vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; short switch, off in power-down
xpre2 pre_src clampb pre_det vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; short switch, on while clamped
xpre_u1 pdet pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xpre_u2 pdet pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xpre_u3 pdet pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xpre_u4 pdet pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xpre_u5 pdet pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xpre_u6 pdet pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xpre_u7 pdet pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xpre_u8 pdet pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xpre_u9 pdet pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xpre_u10 pdet pb1 pre_src vdda sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; unit
xmdet_off pdet pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the node at ground

* replica at vcm - 200 mV
* six detector units against one replica unit match the crest conduction of a 200 mV sine (ln 6 against ln I0(a))
xmrep prep vrep vssa prep sg13_lv_pmos w=4u l=2u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; one unit against six detector units
xcr prep vssa cap_cmim w=12.9u l=12.9u   ; small, so that the replica settles from ground before release
xmrep_off prep pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the node at ground

* agc integrator: detector against replica
xma1 da1 pdet sagc vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; w*l 8 um2 for about 2 mV of offset
xma2 vagc prep sagc vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u   ; as xma1
* three stacked l = 12 um devices give about 45 nA, which sets the integrator gain
xmat1 sagc nb0 sagc1 vssa sg13_lv_nmos w=1u l=12u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; stacked unit
xmat2 sagc1 nb0 sagc2 vssa sg13_lv_nmos w=1u l=12u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; stacked unit
xmat3 sagc2 nb0 sagct vssa sg13_lv_nmos w=1u l=12u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; stacked unit
xmat_sw sagct clampb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; short switch, off while clamped
xpa1 da1 da1 vdda vdda sg13_lv_pmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.7u pd=4.7u   ; long mirror load
xpa2 vagc da1 vdda vdda sg13_lv_pmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.7u pd=4.7u   ; as xpa1
xpa1_off da1 clampb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.7u pd=1.7u   ; minimum, holds the diode off

* pi network, zero near half the crossover
* the capacitors return to vagcref, so that a step of vref moves vagc with its reference and leaves the
* regeneration alone
xrz vagc vint vssa rhigh w=0.5u l=110u
xcagc vint vagcref cap_cmim w=81.6u l=81.6u   ; 10 pF
xcp vagc vagcref cap_cmim w=18.3u l=18.3u     ; ripple filter

* wake preset of the integrator state
xsp_n vint clamp vpreset vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; small, the preset node only leaks
xsp_p vint clampb vpreset vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; as xsp_n
xsq_n vagc clamp vpreset vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; as xsp_n
xsq_p vagc clampb vpreset vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.7u pd=2.7u   ; as xsp_n
.ends amplitude_control
