westwind-iq detector: quadrature sines against the replicas, amplitude, centre and fall steps

.param fdet=2e6 itune=2.5u

xbias vdda 0 vref_in pd pdb ib_tune ib_amp bias_ok bias_reference
xamp vdda 0 vref_in outi outq ib_amp iregen_i iregen_q pd pdb clamp clampb vcm vcmf vclampi vatt vagc vagcref vagcref_rc amplitude_control

vdda vdda 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref_in 100

* control levels through real drive resistance
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 1k
vcl clamp_src 0 0
rcl clamp_src clamp 1k
vclb clampb_src 0 {vdd}
rclb clampb_src clampb 1k

* next stages: tune converter diode on ib_tune, regenerative tail diodes carrying the tuning current,
* the integrators' reference arms on vcmf, the steering gates on vagcref_rc
xload_tune ib_tune ib_tune 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.7u pd=4.7u
iregi vdda iregen_i {itune}
iregq vdda iregen_q {itune}
xload_ri iregen_i iregen_i 0 0 sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xload_rq iregen_q iregen_q 0 0 sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xarm_i vatt vcmf 0 rhigh w=0.5u l=687u
xarm_q vatt vcmf 0 rhigh w=0.5u l=687u
csteer vagcref_rc 0 0.3p

* vagc held 27 mV above vagcref, so that the error current can be read
bvagc vagc_hold 0 v = v(vagcref) + 0.027
vagcm vagc vagc_hold 0

* outputs as the integrators drive them, through the 1 pF load node
* 200 mV from 2 us, 210 mV from 14 us, 200 mV about a centre 20 mV higher from 24 us, and 180 mV from 34 us;
* the sines are scaled from the vcm tap, so the figures compare against the strings as the macro does
bamp amp 0 v = 0.2*(v(vref_in)/1.0)*(1 + 0.05*(time > 14u) - 0.05*(time > 24u) - 0.1*(time > 34u))
bctr ctr 0 v = v(vcm) + 0.02*(v(vref_in)/1.0)*((time > 24u) - (time > 34u))
bi outi_src 0 v = v(ctr) + v(amp)*cos(2*pi*{fdet}*time)*(time > 2u)
bq outq_src 0 v = v(ctr) - v(amp)*sin(2*pi*{fdet}*time)*(time > 2u)
ri outi_src outi 2k
rq outq_src outq 2k
cli outi 0 1p
clq outq 0 1p

.option method=gear reltol=1e-4

.control
save v(xamp.crest) v(xamp.trough) i(vagcm) v(vcm) v(vcmf)
tran 2n 40u
let sum = v(xamp.crest) - v(xamp.trough)
meas tran i_base avg i(vagcm) from=10u to=14u
meas tran i_high avg i(vagcm) from=20u to=24u
meas tran i_centre avg i(vagcm) from=30u to=34u
meas tran sum_before avg sum from=30u to=34u
meas tran sum_cycle2 avg sum from=34.5u to=35u
meas tran sum_after avg sum from=38u to=40u
meas tran vcm_mean avg v(vcm) from=10u to=14u
meas tran vcmf_mean avg v(vcmf) from=10u to=14u
let slope = (i_high - i_base)/0.01
let error = -i_base/slope/0.2*100
let centre = (i_centre - i_base)/slope/0.02
let tracked = (sum_before - sum_cycle2)/(sum_before - sum_after)*100
let offset = (vcmf_mean - vcm_mean)*1000
echo "error_pct = $&error"
echo "centre_gain = $&centre"
echo "fall_tracked_pct = $&tracked"
echo "follower_offset_mv = $&offset"

* gains for the model: rectified sum per volt of amplitude, error current per volt of that sum
meas tran sum_base avg sum from=10u to=14u
meas tran sum_high avg sum from=20u to=24u
let detector_gain = (sum_high - sum_base)/0.01
let agc_gm_us = -slope/detector_gain*1e6
echo "detector_gain = $&detector_gain"
echo "agc_gm_us = $&agc_gm_us"

* pi network as the error current sees it, from the hold
alter @vagcm[acmag] = 1
ac lin 1 10k 10k
let zpi = -1/i(vagcm)
let agc_zero_kohm = real(zpi)/1e3
let agc_cap_pf = -1/(2*pi*10e3*imag(zpi))*1e12
echo "agc_zero_kohm = $&agc_zero_kohm"
echo "agc_cap_pf = $&agc_cap_pf"
.endc
.end
