tune_converter output currents against VTUNE up to 1.2 V, power-down leakage with VTUNE at 0.9 V, and the wake at VTUNE 0.2 V

.include circuits/bias_reference.spice
.include circuits/tune_converter.spice
.include circuits/level_shifter.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* supplies, one source a block
vbias vdda_bias 0 {vdd}
vconv vdda_conv 0 {vdd}
vshift vdda_shift 0 {vdd}
vshiftd vddd_shift 0 {vddd}
vddd vddd 0 {vddd}

* power-down from the vddd domain, released at 2 us
vpd pd_source 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
rpd pd_source pd_in 2k
xpdbuf pd_buf pd_in vddd 0 sg13g2_buf_1
xshift vdda_shift 0 vddd_shift 0 pd_buf pd pdb level_shifter
cpd pd 0 40f
cpdb pdb 0 40f

* VTUNE steps 0.9, 1.2, 0.55, 0.2 and 0 V through 10 kOhm
vtune tune_source 0 pwl(0 0.9 5u 0.9 5.01u 1.2 8u 1.2 8.01u 0.55 11u 0.55 11.01u 0.2 14u 0.2 14.01u 0)
rtune tune_source vtune 10k
vref ref_source 0 1.0
rref ref_source vref 1k

xbias vdda_bias 0 vref pd pdb ib_tune ib_amp bias_ok bias_reference
xamp ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xflag flag bias_ok vddd 0 sg13g2_buf_1
xconv vdda_conv 0 vtune vref pd pdb ib_tune itune_i itune_q iregen_i iregen_q tune_converter

* receiving diodes
vti itune_i load_ti 0
xti load_ti load_ti 0 0 sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
vtq itune_q load_tq 0
xtq load_tq load_tq 0 0 sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
vri iregen_i load_ri 0
xri load_ri load_ri 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
vrq iregen_q load_rq 0
xrq load_rq load_rq 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
cti itune_i 0 50f
ctq itune_q 0 50f
cri iregen_i 0 50f
crq iregen_q 0 50f

* second reference and converter held at VTUNE 0.2 V, woken by the same PD
* The clamps open about 4.4 us after PD falls, so the tails must carry their current by then.
vbias_low vdda_bias_low 0 {vdd}
vconv_low vdda_conv_low 0 {vdd}
vtune_low tune_source_low 0 0.2
rtune_low tune_source_low vtune_low 10k
vref_low_source ref_low_source 0 1.0
rref_low ref_low_source vref_low 1k
xbias_low vdda_bias_low 0 vref_low pd pdb ib_tune_low ib_amp_low bias_ok_low bias_reference
xamp_low ib_amp_low ib_amp_low 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xconv_low vdda_conv_low 0 vtune_low vref_low pd pdb ib_tune_low itune_i_low itune_q_low iregen_i_low iregen_q_low tune_converter
vti_low itune_i_low load_ti_low 0
xti_low load_ti_low load_ti_low 0 0 sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xtq_low itune_q_low itune_q_low 0 0 sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xri_low iregen_i_low iregen_i_low 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrq_low iregen_q_low iregen_q_low 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
cti_low itune_i_low 0 50f
ctq_low itune_q_low 0 50f
cri_low iregen_i_low 0 50f
crq_low iregen_q_low 0 50f

.save vbias#branch vconv#branch vshift#branch vshiftd#branch vti#branch vtq#branch vri#branch vrq#branch vref#branch itune_i vti_low#branch
.control
tran 5n 17u
if length(time) < 2
  echo "run failed"
  quit 1
end
let tstop = time[length(time)-1]
if tstop < 16.99e-6
  echo "run stopped early at $&tstop"
  quit 1
end

* power-down leakage, PD high and VTUNE at 0.9 V
meas tran ipd_bias avg i(vbias) from=1.5u to=1.9u
meas tran ipd_conv avg i(vconv) from=1.5u to=1.9u
meas tran ipd_shift avg i(vshift) from=1.5u to=1.9u
meas tran ipd_shiftd avg i(vshiftd) from=1.5u to=1.9u
meas tran ipd_out avg i(vti) from=1.5u to=1.9u
meas tran iref_pd avg i(vref) from=1.5u to=1.9u

* output currents
meas tran itune_high avg i(vti) from=4.6u to=4.9u
meas tran itune_over avg i(vti) from=7.6u to=7.9u
meas tran itune_mid avg i(vti) from=10.6u to=10.9u
meas tran itune_low avg i(vti) from=13.6u to=13.9u
meas tran itune_zero avg i(vti) from=16.6u to=16.9u
meas tran itq_mid avg i(vtq) from=10.6u to=10.9u
meas tran iri_mid avg i(vri) from=10.6u to=10.9u
meas tran irq_mid avg i(vrq) from=10.6u to=10.9u
meas tran iconv_mid avg i(vconv) from=10.6u to=10.9u
meas tran ibias_mid avg i(vbias) from=10.6u to=10.9u
meas tran iref_mid avg i(vref) from=10.6u to=10.9u
meas tran out_high avg v(itune_i) from=4.6u to=4.9u
let v_out_high = out_high

* settling after release at VTUNE = 0.9 V
let settled = abs(i(vti) - itune_high) lt 0.05 * itune_high
let unsettled = (1 - settled) * (time ge 2.002e-6) * (time le 5e-6)
let t_settle_us = (vecmax(time * unsettled) - 2.002e-6) * 1e6

* wake at VTUNE = 0.2 V, current when the clamps open against the settled current
meas tran ilow_release find i(vti_low) at=6.4u
meas tran ilow_settled avg i(vti_low) from=16.6u to=16.9u
let release_low_pct = 100 * (ilow_release - ilow_settled) / ilow_settled
let settled_low = abs(i(vti_low) - ilow_settled) lt 0.1 * ilow_settled
let unsettled_low = (1 - settled_low) * (time ge 2.002e-6)
let t_settle_low_us = (vecmax(time * unsettled_low) - 2.002e-6) * 1e6

let ipd_bias_na = -ipd_bias * 1e9
let ipd_converter_na = -ipd_conv * 1e9
let ipd_shifter_na = -ipd_shift * 1e9
let ipd_shifter_vddd_na = -ipd_shiftd * 1e9
let ipd_total_na = ipd_bias_na + ipd_converter_na + ipd_shifter_na
let ipd_output_na = ipd_out * 1e9
let itune_low_ua = itune_low * 1e6
let itune_mid_ua = itune_mid * 1e6
let itune_high_ua = itune_high * 1e6
let itune_over_ua = itune_over * 1e6
let itune_ratio = itune_over / itune_high
let span = itune_high / itune_low
let converter_low_pct = 100 * (itune_low - itune_zero) / itune_low
compose mid_all values itune_mid itq_mid iri_mid irq_mid
let output_spread_pct = 100 * (vecmax(mid_all) - vecmin(mid_all)) / itune_mid
let idd_converter_ua = -iconv_mid * 1e6
let idd_bias_ua = -ibias_mid * 1e6
let iref_ua = -iref_mid * 1e6
let iref_pd_na = -iref_pd * 1e9

* a converter that never woke must not pass
if itune_mid_ua < 0.1
  let span = 0
end
if ilow_settled < 1e-8
  let release_low_pct = -100
end

echo "itune_low_ua = $&itune_low_ua"
echo "itune_mid_ua = $&itune_mid_ua"
echo "itune_high_ua = $&itune_high_ua"
echo "itune_over_ua = $&itune_over_ua"
echo "itune_ratio = $&itune_ratio"
echo "span = $&span"
echo "converter_low_pct = $&converter_low_pct"
echo "output_spread_pct = $&output_spread_pct"
echo "v_out_high = $&v_out_high"
echo "t_settle_us = $&t_settle_us"
echo "release_low_pct = $&release_low_pct"
echo "t_settle_low_us = $&t_settle_low_us"
echo "idd_converter_ua = $&idd_converter_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "iref_ua = $&iref_ua"
echo "iref_pd_na = $&iref_pd_na"
echo "ipd_bias_na = $&ipd_bias_na"
echo "ipd_converter_na = $&ipd_converter_na"
echo "ipd_shifter_na = $&ipd_shifter_na"
echo "ipd_shifter_vddd_na = $&ipd_shifter_vddd_na"
echo "ipd_total_na = $&ipd_total_na"
echo "ipd_output_na = $&ipd_output_na"
.endc
.end
