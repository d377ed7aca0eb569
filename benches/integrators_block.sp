westwind-iq integrators block: gm against tail current over 16:1, vds margin at full scale

vdda vdda 0 {vdd}

* taps as the vref strings give them, through their source resistance
vvcm vcm_src 0 0.55
rvcm vcm_src vcm 50k
vvatt vatt_src 0 0.75
rvatt vatt_src vatt 50k
vvcl vcl_src 0 0.75
rvcl vcl_src vclampi 50k
vpd pd 0 0
vcl clamp 0 0
vclb clampb 0 {vdd}

* the tuning currents come from current sources here, at the converter's pedestal, 2 MHz and full-scale
* values, so that gm can be read at exactly those points; the macro benches use the real converter
* gm from outq into the current of outi, the input moved by 10 mV either way
* low_up
iti_low_up vdda itune_i_low_up 1.4u
itq_low_up vdda itune_q_low_up 1.4u
vi_low_up outi_low_up 0 0.55
vq_low_up outq_low_up 0 0.56
xlow_up vdda 0 outi_low_up outq_low_up gi_low_up gq_low_up gri_low_up grq_low_up vcm vatt vclampi itune_i_low_up itune_q_low_up pd clamp clampb integrators

* low_dn
iti_low_dn vdda itune_i_low_dn 1.4u
itq_low_dn vdda itune_q_low_dn 1.4u
vi_low_dn outi_low_dn 0 0.55
vq_low_dn outq_low_dn 0 0.54
xlow_dn vdda 0 outi_low_dn outq_low_dn gi_low_dn gq_low_dn gri_low_dn grq_low_dn vcm vatt vclampi itune_i_low_dn itune_q_low_dn pd clamp clampb integrators

* mid_up
iti_mid_up vdda itune_i_mid_up 5u
itq_mid_up vdda itune_q_mid_up 5u
vi_mid_up outi_mid_up 0 0.55
vq_mid_up outq_mid_up 0 0.56
xmid_up vdda 0 outi_mid_up outq_mid_up gi_mid_up gq_mid_up gri_mid_up grq_mid_up vcm vatt vclampi itune_i_mid_up itune_q_mid_up pd clamp clampb integrators

* mid_dn
iti_mid_dn vdda itune_i_mid_dn 5u
itq_mid_dn vdda itune_q_mid_dn 5u
vi_mid_dn outi_mid_dn 0 0.55
vq_mid_dn outq_mid_dn 0 0.54
xmid_dn vdda 0 outi_mid_dn outq_mid_dn gi_mid_dn gq_mid_dn gri_mid_dn grq_mid_dn vcm vatt vclampi itune_i_mid_dn itune_q_mid_dn pd clamp clampb integrators

* full_up
iti_full_up vdda itune_i_full_up 22.5u
itq_full_up vdda itune_q_full_up 22.5u
vi_full_up outi_full_up 0 0.55
vq_full_up outq_full_up 0 0.56
xfull_up vdda 0 outi_full_up outq_full_up gi_full_up gq_full_up gri_full_up grq_full_up vcm vatt vclampi itune_i_full_up itune_q_full_up pd clamp clampb integrators

* full_dn
iti_full_dn vdda itune_i_full_dn 22.5u
itq_full_dn vdda itune_q_full_dn 22.5u
vi_full_dn outi_full_dn 0 0.55
vq_full_dn outq_full_dn 0 0.54
xfull_dn vdda 0 outi_full_dn outq_full_dn gi_full_dn gq_full_dn gri_full_dn grq_full_dn vcm vatt vclampi itune_i_full_dn itune_q_full_dn pd clamp clampb integrators

* headroom at full scale with the outputs at vcm -+ 230 mV
* edge_a
iti_edge_a vdda itune_i_edge_a 22.5u
itq_edge_a vdda itune_q_edge_a 22.5u
vi_edge_a outi_edge_a 0 0.32
vq_edge_a outq_edge_a 0 0.78
xedge_a vdda 0 outi_edge_a outq_edge_a gi_edge_a gq_edge_a gri_edge_a grq_edge_a vcm vatt vclampi itune_i_edge_a itune_q_edge_a pd clamp clampb integrators

* edge_b
iti_edge_b vdda itune_i_edge_b 22.5u
itq_edge_b vdda itune_q_edge_b 22.5u
vi_edge_b outi_edge_b 0 0.78
vq_edge_b outq_edge_b 0 0.32
xedge_b vdda 0 outi_edge_b outq_edge_b gi_edge_b gq_edge_b gri_edge_b grq_edge_b vcm vatt vclampi itune_i_edge_b itune_q_edge_b pd clamp clampb integrators

.option method=gear reltol=1e-4

.control
op
let gm_low = (i(vi_low_up) - i(vi_low_dn))/0.02*1e6
echo "gm_low_us = $&gm_low"
let gm_mid = (i(vi_mid_up) - i(vi_mid_dn))/0.02*1e6
echo "gm_mid_us = $&gm_mid"
let gm_full = (i(vi_full_up) - i(vi_full_dn))/0.02*1e6
echo "gm_full_us = $&gm_full"
let gm_span = gm_full/gm_low
echo "gm_span = $&gm_span"

* saturation margin of every device carrying signal current, switches and diodes left out
let margin = 1
let margin = min(margin, abs(@n.xedge_a.xota1.xm1.nsg13_lv_nmos[vds]) - @n.xedge_a.xota1.xm1.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_a.xota1.xm2.nsg13_lv_nmos[vds]) - @n.xedge_a.xota1.xm2.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_a.xota1.xmt.nsg13_lv_nmos[vds]) - @n.xedge_a.xota1.xmt.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_a.xota1.xp1.nsg13_lv_pmos[vds]) - @n.xedge_a.xota1.xp1.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xedge_a.xota1.xp2.nsg13_lv_pmos[vds]) - @n.xedge_a.xota1.xp2.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xedge_a.xota1.xp3.nsg13_lv_pmos[vds]) - @n.xedge_a.xota1.xp3.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xedge_a.xota1.xp4.nsg13_lv_pmos[vds]) - @n.xedge_a.xota1.xp4.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xedge_a.xota1.xn3.nsg13_lv_nmos[vds]) - @n.xedge_a.xota1.xn3.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_a.xota1.xn4.nsg13_lv_nmos[vds]) - @n.xedge_a.xota1.xn4.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_a.xota2.xm1.nsg13_lv_nmos[vds]) - @n.xedge_a.xota2.xm1.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_a.xota2.xm2.nsg13_lv_nmos[vds]) - @n.xedge_a.xota2.xm2.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_a.xota2.xmt.nsg13_lv_nmos[vds]) - @n.xedge_a.xota2.xmt.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_a.xota2.xp1.nsg13_lv_pmos[vds]) - @n.xedge_a.xota2.xp1.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xedge_a.xota2.xp2.nsg13_lv_pmos[vds]) - @n.xedge_a.xota2.xp2.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xedge_a.xota2.xp3.nsg13_lv_pmos[vds]) - @n.xedge_a.xota2.xp3.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xedge_a.xota2.xp4.nsg13_lv_pmos[vds]) - @n.xedge_a.xota2.xp4.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xedge_a.xota2.xn3.nsg13_lv_nmos[vds]) - @n.xedge_a.xota2.xn3.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_a.xota2.xn4.nsg13_lv_nmos[vds]) - @n.xedge_a.xota2.xn4.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota1.xm1.nsg13_lv_nmos[vds]) - @n.xedge_b.xota1.xm1.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota1.xm2.nsg13_lv_nmos[vds]) - @n.xedge_b.xota1.xm2.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota1.xmt.nsg13_lv_nmos[vds]) - @n.xedge_b.xota1.xmt.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota1.xp1.nsg13_lv_pmos[vds]) - @n.xedge_b.xota1.xp1.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota1.xp2.nsg13_lv_pmos[vds]) - @n.xedge_b.xota1.xp2.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota1.xp3.nsg13_lv_pmos[vds]) - @n.xedge_b.xota1.xp3.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota1.xp4.nsg13_lv_pmos[vds]) - @n.xedge_b.xota1.xp4.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota1.xn3.nsg13_lv_nmos[vds]) - @n.xedge_b.xota1.xn3.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota1.xn4.nsg13_lv_nmos[vds]) - @n.xedge_b.xota1.xn4.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota2.xm1.nsg13_lv_nmos[vds]) - @n.xedge_b.xota2.xm1.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota2.xm2.nsg13_lv_nmos[vds]) - @n.xedge_b.xota2.xm2.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota2.xmt.nsg13_lv_nmos[vds]) - @n.xedge_b.xota2.xmt.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota2.xp1.nsg13_lv_pmos[vds]) - @n.xedge_b.xota2.xp1.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota2.xp2.nsg13_lv_pmos[vds]) - @n.xedge_b.xota2.xp2.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota2.xp3.nsg13_lv_pmos[vds]) - @n.xedge_b.xota2.xp3.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota2.xp4.nsg13_lv_pmos[vds]) - @n.xedge_b.xota2.xp4.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota2.xn3.nsg13_lv_nmos[vds]) - @n.xedge_b.xota2.xn3.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xedge_b.xota2.xn4.nsg13_lv_nmos[vds]) - @n.xedge_b.xota2.xn4.nsg13_lv_nmos[vdss])
let margin_mv = margin*1e3
echo "vds_margin_mv = $&margin_mv"
.endc
.end
