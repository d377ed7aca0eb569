.include circuits/wake_sequencer_cosim.spice

.subckt westwind_iq vdda vssa vddd vssd vtune vref pd clk outi outq ready

* digital boundary
xpd_buf pd_d pd vddd vssd sg13g2_buf_1
xpd_shift vdda vssa vddd vssd pd_d pd_a pdb_a level_shifter
xseq vddd vssd clk pd bias_ok_d clamp_d ready wake_sequencer_cosim
xclamp_shift vdda vssa vddd vssd clamp_d clamp_s clampb_s level_shifter

* bias_ok into the vddd domain
* The shifter runs from vddd here, so its supply-absent state holds bias_ok_d low while vdda is missing.
xok_inv okb_a bias_ok vdda vssa sg13g2_inv_1
xok_shift vddd vssd vdda vssa okb_a ok_x bias_ok_d level_shifter

* clamped whenever powered down
* The sequencer's outputs start low until its first event, so without this the operating point is solved
* unclamped in power-down, with the clamp-gated holds open and many nodes resting on leakage.
xclamp_nor clampb_a clamp_s pd_a vdda vssa sg13g2_nor2_1
xclamp_inv clamp_a clampb_a vdda vssa sg13g2_inv_1

* analog blocks
xbias vdda vssa vref pd_a pdb_a ib_tune ib_amp bias_ok bias_reference
xtune vdda vssa vtune vref pd_a pdb_a ib_tune itune_i itune_q iregen_i iregen_q tune_converter
xint vdda vssa outi outq gi gq grefi grefq vcmf vatt vclampi itune_i itune_q pd_a clamp_a clampb_a integrators
xreg vdda vssa outi outq gi gq grefi grefq iregen_i iregen_q vagc vagcref_rc pd_a clamp_a clampb_a pdb_a regenerative_pair
xamp vdda vssa vref outi outq ib_amp iregen_i iregen_q pd_a pdb_a clamp_a clampb_a vcm vcmf vclampi vatt vagc vagcref vagcref_rc amplitude_control

* estimated wire loads between blocks
* The integrators' ports sit on the left edge of the drawn cell, so the nets that leave it run about 40 um
* to the regenerative pair and the converter and about 150 um to the amplitude control, at 0.15 fF/um.
xw_pd pd_a vssa cparasitic c=40f
xw_pdb pdb_a vssa cparasitic c=40f
xw_clamp clamp_a vssa cparasitic c=40f
xw_clampb clampb_a vssa cparasitic c=40f
xw_gi gi vssa cparasitic c=10f
xw_gq gq vssa cparasitic c=10f
xw_grefi grefi vssa cparasitic c=10f
xw_grefq grefq vssa cparasitic c=10f
xw_vagc vagc vssa cparasitic c=20f
xw_vagcref_rc vagcref_rc vssa cparasitic c=20f
xw_vcm vcm vssa cparasitic c=30f
xw_vcmf vcmf vssa cparasitic c=30f
xw_vclampi vclampi vssa cparasitic c=30f
xw_vatt vatt vssa cparasitic c=30f
xw_outi outi vssa cparasitic c=60f
xw_outq outq vssa cparasitic c=60f
xw_itune_i itune_i vssa cparasitic c=10f
xw_itune_q itune_q vssa cparasitic c=10f
xw_iregen_i iregen_i vssa cparasitic c=20f
xw_iregen_q iregen_q vssa cparasitic c=20f
.ends westwind_iq
