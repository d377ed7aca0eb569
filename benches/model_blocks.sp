westwind-iq model blocks: integrator gm, phase and node load against vtune, regeneration against vagc

.param vtune_fit=0.48

* analog blocks of the macro, outputs held at the filtered centre, vagc held by a source
xbias vdda 0 vref_in pd pdb ib_tune ib_amp bias_ok bias_reference
xtune vdda 0 vtune_in vref_in pd pdb ib_tune itune_i itune_q iregen_conv iregen_q tune_converter
vregen iregen_conv iregen_i 0
xint vdda 0 outi outq gi gq grefi grefq vcmf vatt vclampi itune_i itune_q pd clamp clampb integrators
xreg vdda 0 outi outq gi gq grefi grefq iregen_i iregen_q vagc vagcref_rc pd clamp clampb pdb regenerative_pair
xamp vdda 0 vref_in outi outq ib_amp iregen_i iregen_q pd pdb clamp clampb vcm vcmf vclampi vatt vagc_amp vagcref vagcref_rc amplitude_control

* supplies, bench reference and vtune through 10 kohm
vdda vdda 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref_in 100
vvtune vtune_src 0 {vtune_fit}
rvtune vtune_src vtune_in 10k

* awake and released, control levels through real drive resistance
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 1k
vcl clamp_src 0 0
rcl clamp_src clamp 1k
vclb clampb_src 0 {vdd}
rclb clampb_src clampb 1k

* held outputs, each a load of 1 pF and the estimated wire
* The holds follow vcmf, the centre that the integrators' reference arms see, so the pair sits at balance.
* Admittances are read as the current drawn from each hold, so the noninverting integrator shows -gm.
bhold hold 0 v = v(vcmf)
bholdq holdq 0 v = v(vcmf) + v(shift)
vshift shift 0 0
vi outi hold 0
vq outq holdq 0
cloadi outi 0 1p
cloadq outq 0 1p
xwi outi 0 cparasitic c=60f
xwq outq 0 cparasitic c=60f
xwgi gi 0 cparasitic c=10f
xwgq gq 0 cparasitic c=10f
xwri grefi 0 cparasitic c=10f
xwrq grefq 0 cparasitic c=10f

* vagc from a source, the error amplifier's output loaded by a resistor
* The amplitude control drives vagc_amp, which ends in a large resistor, so its own output sits at a rail
* without disturbing the tap voltages.
vagc vagc_src 0 0.5
rvagc vagc_src vagc 1k
ragc_amp vagc_amp 0 100meg

* At ss_cold the operating point of an ac run failed gmin and source stepping and hung. With 1 pS from every
* node to ground it converges, and the admittances agree with a run that converged without it to four digits.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set wr_singlescale
set vtune_list = ( 0.2 0.48 0.9 )
set fit_hz = 2e6
set vtune_fit_v = 0.48
set dc_list = ( 0.2 0.48 0.9 )
set vagc_low = -0.06
set vagc_high = 0.1
set vagc_step = 0.01
set agc_offset = 0.017

* small signal against vtune at the vagc of balance
* first pass: vq excited, current into outi is the q to i transadmittance, into outq the q node load
* second pass: vi excited, the i to q transadmittance and the i node load
* The steering reference is a vref tap, so one operating point sets vagc for every point.
op
let level = v(vagcref_rc) + $agc_offset
alter vagc dc = $&level
foreach vt $vtune_list
  alter vvtune dc = $vt
  alter @vq[acmag] = 1
  alter @vi[acmag] = 0
  ac lin 1 $fit_hz $fit_hz
  let row = vector(4)
  let row[0] = real(-i(vi))
  let row[1] = imag(-i(vi))
  let row[2] = real(-i(vq))
  let row[3] = imag(-i(vq))
  echo "from_q $vt $&row"
  alter @vq[acmag] = 0
  alter @vi[acmag] = 1
  ac lin 1 $fit_hz $fit_hz
  let row = vector(4)
  let row[0] = real(-i(vq))
  let row[1] = imag(-i(vq))
  let row[2] = real(-i(vi))
  let row[3] = imag(-i(vi))
  echo "from_i $vt $&row"
end
alter @vi[acmag] = 0
alter @vq[acmag] = 0

* large signal: integrator output current against its input about the centre, outi held
* Each point is swept up and then down from the centre, because a sweep from -0.3 V landed on a
* second dc solution with the trough detector drawing hundreds of microamperes. The sweeps are appended
* to one file in the order of dc_list.
set appendwrite
foreach vt $dc_list
  alter vvtune dc = $vt
  dc vshift 0 0.24 0.02
  let shift_v = v(shift)
  let pushed = i(vi)
  wrdata model_dc.dat shift_v pushed
  dc vshift 0 -0.24 -0.02
  let shift_v = v(shift)
  let pushed = i(vi)
  wrdata model_dc.dat shift_v pushed
end

* net node conductance against vagc at the fit point
alter vvtune dc = $vtune_fit_v
op
let vref_tap = v(vagcref_rc)
let iregen = i(vregen)
echo "iregen $vtune_fit_v $&iregen"
let levels = vector(3)
let levels[0] = v(xamp.vpreset) - v(vagcref_rc)
let levels[1] = v(vcmf)
let levels[2] = v(vclampi) - v(vcmf)
echo "levels $vtune_fit_v $&levels"
let low = vref_tap + $vagc_low
let high = vref_tap + $vagc_high
set vref_tap_v = "$&vref_tap"
set sweep_low = "$&low"
set sweep_high = "$&high"

* at the vagc of balance, in ac
alter @vi[acmag] = 1
ac lin 1 $fit_hz $fit_hz
let row = vector(2)
let row[0] = real(-i(vi))
let row[1] = imag(-i(vi))
echo "regen_ac $agc_offset $&row"
alter @vi[acmag] = 0

* against vagc in dc, outi held 5 mV either side of the centre
* An operating point for each vagc failed to converge at ss_cold, so the ac figure above sets the level and
* the swept dc difference the shape.
set appendwrite
alter vi dc = 0.005
dc vagc $sweep_low $sweep_high $vagc_step
let steer = v(vagc) - $vref_tap_v
let drawn = -i(vi)
wrdata model_regen.dat steer drawn
alter vi dc = -0.005
dc vagc $sweep_low $sweep_high $vagc_step
let steer = v(vagc) - $vref_tap_v
let drawn = -i(vi)
wrdata model_regen.dat steer drawn
alter vi dc = 0
.endc
.end
