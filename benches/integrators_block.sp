westwind-iq integrators block: gm fed from the tune converter, the bound, and vds margin at the bound

vdda vdda 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 1k
vcl clamp_src 0 0
rcl clamp_src clamp 1k
vclb clampb_src 0 {vdd}
rclb clampb_src clampb 1k
vref vref_src 0 1.0

* taps as the vref strings give them; vcm comes from a follower
vvcm vcm_src 0 0.55
vvatt vatt_src 0 0.775
vvcl vcl_src 0 0.75
.param centre_low=0.53 centre_high=0.57

* vtune 0.2 V (pedestal), 0.5 V (near 2 MHz), 0.9 V and 1.2 V; each point has its own reference and converter
* the regenerative tails are stood in for by their diodes, and the outputs are held by sources

* low
vt_low vt_src_low 0 0.2
rt_low vt_src_low vtune_low 10k
rref_low vref_src vref_low 1k
xb_low vdda 0 vref_src pd pdb ib_low iba_low ok_low bias_reference
xba_low iba_low iba_low 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc_low vdda 0 vtune_low vref_low pd pdb ib_low ti_low tq_low ri_low rq_low tune_converter
vsi_low ti_low it_i_low 0
xri_low ri_low ri_low 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrq_low rq_low rq_low 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
rvcm_low vcm_src vcm_low 1k
rvatt_low vatt_src vatt_low 50k
rvcl_low vcl_src vcl_low 50k
vi_low outi_low 0 0.55
vq_low outq_low 0 0.55 ac 1
xlow vdda 0 outi_low outq_low gi_low gq_low gri_low grq_low vcm_low vatt_low vcl_low it_i_low tq_low pd clamp clampb integrators
xwgi_low gi_low 0 cparasitic c=20f
xwgq_low gq_low 0 cparasitic c=20f
xwri_low gri_low 0 cparasitic c=20f
xwrq_low grq_low 0 cparasitic c=20f

* mid
vt_mid vt_src_mid 0 0.5
rt_mid vt_src_mid vtune_mid 10k
rref_mid vref_src vref_mid 1k
xb_mid vdda 0 vref_src pd pdb ib_mid iba_mid ok_mid bias_reference
xba_mid iba_mid iba_mid 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc_mid vdda 0 vtune_mid vref_mid pd pdb ib_mid ti_mid tq_mid ri_mid rq_mid tune_converter
vsi_mid ti_mid it_i_mid 0
xri_mid ri_mid ri_mid 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrq_mid rq_mid rq_mid 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
rvcm_mid vcm_src vcm_mid 1k
rvatt_mid vatt_src vatt_mid 50k
rvcl_mid vcl_src vcl_mid 50k
vi_mid outi_mid 0 0.55
vq_mid outq_mid 0 0.55 ac 1
xmid vdda 0 outi_mid outq_mid gi_mid gq_mid gri_mid grq_mid vcm_mid vatt_mid vcl_mid it_i_mid tq_mid pd clamp clampb integrators
xwgi_mid gi_mid 0 cparasitic c=20f
xwgq_mid gq_mid 0 cparasitic c=20f
xwri_mid gri_mid 0 cparasitic c=20f
xwrq_mid grq_mid 0 cparasitic c=20f

* full
vt_full vt_src_full 0 0.9
rt_full vt_src_full vtune_full 10k
rref_full vref_src vref_full 1k
xb_full vdda 0 vref_src pd pdb ib_full iba_full ok_full bias_reference
xba_full iba_full iba_full 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc_full vdda 0 vtune_full vref_full pd pdb ib_full ti_full tq_full ri_full rq_full tune_converter
vsi_full ti_full it_i_full 0
xri_full ri_full ri_full 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrq_full rq_full rq_full 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
rvcm_full vcm_src vcm_full 1k
rvatt_full vatt_src vatt_full 50k
rvcl_full vcl_src vcl_full 50k
vi_full outi_full 0 0.55
vq_full outq_full 0 0.55 ac 1
xfull vdda 0 outi_full outq_full gi_full gq_full gri_full grq_full vcm_full vatt_full vcl_full it_i_full tq_full pd clamp clampb integrators
xwgi_full gi_full 0 cparasitic c=20f
xwgq_full gq_full 0 cparasitic c=20f
xwri_full gri_full 0 cparasitic c=20f
xwrq_full grq_full 0 cparasitic c=20f

* over
vt_over vt_src_over 0 1.2
rt_over vt_src_over vtune_over 10k
rref_over vref_src vref_over 1k
xb_over vdda 0 vref_src pd pdb ib_over iba_over ok_over bias_reference
xba_over iba_over iba_over 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc_over vdda 0 vtune_over vref_over pd pdb ib_over ti_over tq_over ri_over rq_over tune_converter
vsi_over ti_over it_i_over 0
xri_over ri_over ri_over 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrq_over rq_over rq_over 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
rvcm_over vcm_src vcm_over 1k
rvatt_over vatt_src vatt_over 50k
rvcl_over vcl_src vcl_over 50k
vi_over outi_over 0 0.55
vq_over outq_over 0 0.55 ac 1
xover vdda 0 outi_over outq_over gi_over gq_over gri_over grq_over vcm_over vatt_over vcl_over it_i_over tq_over pd clamp clampb integrators
xwgi_over gi_over 0 cparasitic c=20f
xwgq_over gq_over 0 cparasitic c=20f
xwri_over gri_over 0 cparasitic c=20f
xwrq_over grq_over 0 cparasitic c=20f

* edge: the ota alone at the bound, converter at 1.2 V, outputs held 230 mV either side of the lowest and
* highest centre that the osc bench measured over the corners
* The gates hang from the string's own vatt tap, 4.5 of 20 units below vref, through arms like the cell's.
* Four arms draw about 0.45 uA from its 32 kohm, so vatt sags as in the macro.
vt_edge vt_src_edge 0 1.2
rt_edge vt_src_edge vtune_edge 10k
rref_edge vref_src vref_edge 1k
xb_edge vdda 0 vref_src pd pdb ib_edge iba_edge ok_edge bias_reference
xba_edge iba_edge iba_edge 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc_edge vdda 0 vtune_edge vref_edge pd pdb ib_edge ti_edge tq_edge ri_edge rq_edge tune_converter
vsi_edge ti_edge nb_up 0
vsq_edge tq_edge nb_dn 0
xri_edge ri_edge ri_edge 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrq_edge rq_edge rq_edge 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xd_up nb_up nb_up 0 0 sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xd_dn nb_dn nb_dn 0 0 sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u

* string tap
xsv_top vref_src vatt_edge 0 rppd w=1u l=162u
xsv_bot vatt_edge 0 0 rppd w=1u l=558u
xsv_cap vatt_edge 0 cap_cmim w=25.8u l=25.8u

* held outputs and arms
vcentre_lo centre_lo 0 {centre_low}
vcentre_hi centre_hi 0 {centre_high}
vswing_hi swing_hi centre_hi 0.23
vswing_lo swing_lo centre_lo -0.23
vcm_edge cm_edge 0 0.55
xr1_hi swing_hi hi 0 rhigh w=0.5u l=500u
xr2_hi hi vatt_edge 0 rhigh w=0.5u l=250u
xr1_lo swing_lo lo 0 rhigh w=0.5u l=500u
xr2_lo lo vatt_edge 0 rhigh w=0.5u l=250u
xr1_ref cm_edge gate 0 rhigh w=0.5u l=500u
xr2_ref gate vatt_edge 0 rhigh w=0.5u l=250u
xr1_ref2 cm_edge gate2 0 rhigh w=0.5u l=500u
xr2_ref2 gate2 vatt_edge 0 rhigh w=0.5u l=250u
vlow out_low centre_lo -0.23
vhigh out_high centre_hi 0.23
xlow_up vdda 0 hi gate out_low nb_up clamp clampb d1_low_up d2_low_up integrator_ota
xlow_dn vdda 0 lo gate out_low nb_dn clamp clampb d1_low_dn d2_low_dn integrator_ota
xhigh_up vdda 0 hi gate out_high nb_up clamp clampb d1_high_up d2_high_up integrator_ota
xhigh_dn vdda 0 lo gate out_high nb_dn clamp clampb d1_high_dn d2_high_dn integrator_ota

.option method=gear reltol=1e-4

.control
op

* tuning current and vds margin at the bound
let itune_low_ua = i(vsi_low)*1e6
let itune_mid_ua = i(vsi_mid)*1e6
let itune_full_ua = i(vsi_full)*1e6
let itune_over_ua = i(vsi_over)*1e6
let itune_ratio = itune_over_ua/itune_full_ua

* saturation margin of every device carrying signal current, switches and diodes left out
let margin = 1
let margin = min(margin, abs(@n.xlow_up.xm1.nsg13_lv_nmos[vds]) - @n.xlow_up.xm1.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xlow_up.xm2.nsg13_lv_nmos[vds]) - @n.xlow_up.xm2.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xlow_up.xmt.nsg13_hv_nmos[vds]) - @n.xlow_up.xmt.nsg13_hv_nmos[vdss])
let margin = min(margin, abs(@n.xlow_up.xp1.nsg13_lv_pmos[vds]) - @n.xlow_up.xp1.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xlow_up.xp2.nsg13_lv_pmos[vds]) - @n.xlow_up.xp2.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xlow_up.xp3.nsg13_lv_pmos[vds]) - @n.xlow_up.xp3.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xlow_up.xp4.nsg13_lv_pmos[vds]) - @n.xlow_up.xp4.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xlow_up.xn3.nsg13_hv_nmos[vds]) - @n.xlow_up.xn3.nsg13_hv_nmos[vdss])
let margin = min(margin, abs(@n.xlow_up.xn4.nsg13_hv_nmos[vds]) - @n.xlow_up.xn4.nsg13_hv_nmos[vdss])
let margin = min(margin, abs(@n.xlow_dn.xm1.nsg13_lv_nmos[vds]) - @n.xlow_dn.xm1.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xlow_dn.xm2.nsg13_lv_nmos[vds]) - @n.xlow_dn.xm2.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xlow_dn.xmt.nsg13_hv_nmos[vds]) - @n.xlow_dn.xmt.nsg13_hv_nmos[vdss])
let margin = min(margin, abs(@n.xlow_dn.xp1.nsg13_lv_pmos[vds]) - @n.xlow_dn.xp1.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xlow_dn.xp2.nsg13_lv_pmos[vds]) - @n.xlow_dn.xp2.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xlow_dn.xp3.nsg13_lv_pmos[vds]) - @n.xlow_dn.xp3.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xlow_dn.xp4.nsg13_lv_pmos[vds]) - @n.xlow_dn.xp4.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xlow_dn.xn3.nsg13_hv_nmos[vds]) - @n.xlow_dn.xn3.nsg13_hv_nmos[vdss])
let margin = min(margin, abs(@n.xlow_dn.xn4.nsg13_hv_nmos[vds]) - @n.xlow_dn.xn4.nsg13_hv_nmos[vdss])
let margin = min(margin, abs(@n.xhigh_up.xm1.nsg13_lv_nmos[vds]) - @n.xhigh_up.xm1.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xhigh_up.xm2.nsg13_lv_nmos[vds]) - @n.xhigh_up.xm2.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xhigh_up.xmt.nsg13_hv_nmos[vds]) - @n.xhigh_up.xmt.nsg13_hv_nmos[vdss])
let margin = min(margin, abs(@n.xhigh_up.xp1.nsg13_lv_pmos[vds]) - @n.xhigh_up.xp1.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xhigh_up.xp2.nsg13_lv_pmos[vds]) - @n.xhigh_up.xp2.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xhigh_up.xp3.nsg13_lv_pmos[vds]) - @n.xhigh_up.xp3.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xhigh_up.xp4.nsg13_lv_pmos[vds]) - @n.xhigh_up.xp4.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xhigh_up.xn3.nsg13_hv_nmos[vds]) - @n.xhigh_up.xn3.nsg13_hv_nmos[vdss])
let margin = min(margin, abs(@n.xhigh_up.xn4.nsg13_hv_nmos[vds]) - @n.xhigh_up.xn4.nsg13_hv_nmos[vdss])
let margin = min(margin, abs(@n.xhigh_dn.xm1.nsg13_lv_nmos[vds]) - @n.xhigh_dn.xm1.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xhigh_dn.xm2.nsg13_lv_nmos[vds]) - @n.xhigh_dn.xm2.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xhigh_dn.xmt.nsg13_hv_nmos[vds]) - @n.xhigh_dn.xmt.nsg13_hv_nmos[vdss])
let margin = min(margin, abs(@n.xhigh_dn.xp1.nsg13_lv_pmos[vds]) - @n.xhigh_dn.xp1.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xhigh_dn.xp2.nsg13_lv_pmos[vds]) - @n.xhigh_dn.xp2.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xhigh_dn.xp3.nsg13_lv_pmos[vds]) - @n.xhigh_dn.xp3.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xhigh_dn.xp4.nsg13_lv_pmos[vds]) - @n.xhigh_dn.xp4.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xhigh_dn.xn3.nsg13_hv_nmos[vds]) - @n.xhigh_dn.xn3.nsg13_hv_nmos[vdss])
let margin = min(margin, abs(@n.xhigh_dn.xn4.nsg13_hv_nmos[vds]) - @n.xhigh_dn.xn4.nsg13_hv_nmos[vdss])
let vds_margin_mv = margin*1e3

* a converter that never woke leaves every device idle and must not pass
let itune_edge_ua = min(i(vsi_edge), i(vsq_edge))*1e6
if itune_full_ua < 1 | itune_edge_ua < 1
  let vds_margin_mv = -1000
  let itune_ratio = 100
end
echo "itune_low_ua = $&itune_low_ua"
echo "itune_mid_ua = $&itune_mid_ua"
echo "itune_full_ua = $&itune_full_ua"
echo "itune_over_ua = $&itune_over_ua"
echo "itune_ratio = $&itune_ratio"
echo "vds_margin_mv = $&vds_margin_mv"

* gm at 2 MHz, attenuators and gate load included
ac lin 1 2meg 2meg
let gm_low_us = mag(i(vi_low))*1e6
let gm_mid_us = mag(i(vi_mid))*1e6
let gm_full_us = mag(i(vi_full))*1e6
let gm_over_us = mag(i(vi_over))*1e6
let gm_span = gm_full_us/gm_low_us

echo "gm_low_us = $&gm_low_us"
echo "gm_mid_us = $&gm_mid_us"
echo "gm_full_us = $&gm_full_us"
echo "gm_over_us = $&gm_over_us"
echo "gm_span = $&gm_span"
.endc
.end
