westwind-iq noise: output noise current of the integrator and regenerative OTAs near 2 MHz, outputs held, and poly resistor noise

.param vtune=0.4772 steer=0.0173

* the analog blocks as wired in the macro, awake and released
xbias vdda 0 vref_in pd pdb ib_tune ib_amp bias_ok bias_reference
xtune vdda 0 vtune_in vref_in pd pdb ib_tune itune_src itune_q iregen_i iregen_q tune_converter
vitune itune_src itune_i 0
xint vdda 0 outi_int outq_int gi gq grefi grefq vcmf vatt vclampi itune_i itune_q pd clamp clampb integrators
xreg vdda 0 outi_reg outq_reg gi gq grefi grefq iregen_i iregen_q vagc vagcref_rc pd clamp clampb pdb regenerative_pair
xamp vdda 0 vref_in outi outq ib_amp iregen_i iregen_q pd pdb clamp clampb vcm vcmf vclampi vatt vagc vagcref vagcref_rc amplitude_control

* estimated wire loads of the macro
xw_gi gi 0 cparasitic c=10f
xw_gq gq 0 cparasitic c=10f
xw_grefi grefi 0 cparasitic c=10f
xw_grefq grefq 0 cparasitic c=10f
xw_vagc vagc 0 cparasitic c=20f
xw_vagcref_rc vagcref_rc 0 cparasitic c=20f
xw_vcm vcm 0 cparasitic c=30f
xw_vcmf vcmf 0 cparasitic c=30f
xw_vclampi vclampi 0 cparasitic c=30f
xw_vatt vatt 0 cparasitic c=30f
xw_outi outi 0 cparasitic c=60f
xw_outq outq 0 cparasitic c=60f
xw_itune_i itune_i 0 cparasitic c=10f
xw_itune_q itune_q 0 cparasitic c=10f
xw_iregen_i iregen_i 0 cparasitic c=20f
xw_iregen_q iregen_q 0 cparasitic c=20f

* supplies and controls
vdda vdda 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref_in 100
vvtune vtune_src 0 {vtune}
rvtune vtune_src vtune_in 10k
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 1k
vcl clamp_src 0 0
rcl clamp_src clamp 1k
vclb clampb_src 0 {vdd}
rclb clampb_src clampb 1k

* vagc held at the settled steering difference near 2 MHz at tt
bvagc vagc 0 v = v(vagcref_rc) + {steer}

* outputs held at the centre, each OTA through its own ammeter and each node through one more
* A holding source shorts its node, and the ammeter in series reads the short-circuit noise current
* that the tank would integrate. The node ammeters also carry the load current, which gives C.
vsi_int outi outi_int 0
vsi_reg outi outi_reg 0
vsq_int outq outq_int 0
vsq_reg outq outq_reg 0
vsi_node outi_held outi 0
vsq_node outq_held outq 0
vholdi outi_held 0 0.55
vholdq outq_held 0 0.55
cloadi outi 0 1p
cloadq outq 0 1p

* currents as voltages for .noise, 1 V per A
h_int_i int_i 0 vsi_int 1
h_reg_i reg_i 0 vsi_reg 1
h_node_i node_i 0 vsi_node 1
h_int_q int_q 0 vsq_int 1
h_reg_q reg_q 0 vsq_reg 1
h_node_q node_q 0 vsq_node 1

* poly resistors alone, each fed by a noiseless current source
ippd 0 rppd_top dc 1u
xrppd rppd_top 0 0 rppd w=1u l=36u
ihigh 0 rhigh_top dc 1u
xrhigh rhigh_top 0 0 rhigh w=0.5u l=36u
btemp temp_c 0 v = temper

* KLU gives wrong .noise results, so the sparse solver is forced here
.option sparse method=gear reltol=1e-4

.control
op
let itune_ua = i(vitune)*1e6
let vagc_mv = (v(vagc) - v(vagcref_rc))*1e3
let vcm_v = v(vcm)
let temp_k = v(temp_c) + 273.15
echo "itune_ua = $&itune_ua"
echo "vagc_steer_mv = $&vagc_mv"
echo "vcm_v = $&vcm_v"
echo "temp_k = $&temp_k"
set temp_value = $&temp_k

* gm, loss and node capacitance at 2 MHz
alter @vholdq[acmag] = 1
ac lin 3 1meg 3meg
let gm_us = mag(i(vsi_int)[1])*1e6
echo "gm_us = $&gm_us"
set gm_value = $&gm_us
alter @vholdq[acmag] = 0
alter @vholdi[acmag] = 1
ac lin 3 1meg 3meg
let y_node = i(vsi_node)
let g_net_us = real(y_node[1])*1e6
let g_int_us = real(i(vsi_int)[1])*1e6
let g_reg_us = real(i(vsi_reg)[1])*1e6
let c_node_pf = imag(y_node[1])/(2*pi*2e6)*1e12
let f0_mhz = $gm_value/(2*pi*c_node_pf)
alter @vholdi[acmag] = 0
echo "g_int_us = $&g_int_us"
echo "g_reg_us = $&g_reg_us"
echo "g_net_us = $&g_net_us"
echo "c_node_pf = $&c_node_pf"
echo "f0_mhz = $&f0_mhz"

* output noise current, pA/rtHz, near the oscillation and at 100 kHz
* .noise needs an ac value on its input source. It is set only here, to keep it out of the ac runs above.
alter @vvtune[acmag] = 1
foreach out int_i reg_i node_i int_q reg_q node_q
  noise v($out) vvtune lin 3 1meg 3meg
  setplot previous
  let density = onoise_spectrum*1e12
  let at_1meg = density[0]
  let at_2meg = density[1]
  let at_3meg = density[2]
  echo "{$out}_1meg_pa = $&at_1meg"
  echo "{$out}_2meg_pa = $&at_2meg"
  echo "{$out}_3meg_pa = $&at_3meg"
  noise v($out) vvtune dec 10 10k 10meg
  setplot previous
  let density = onoise_spectrum*1e12
  let at_10k = density[0]
  let at_100k = density[10]
  echo "{$out}_10k_pa = $&at_10k"
  echo "{$out}_100k_pa = $&at_100k"
end

* every device's share of each node's noise near the oscillation, for the sign check of the estimate
* Squared densities are written, because a negative power would otherwise turn into a NaN or vanish.
set sqrnoise
set filetype=ascii
noise v(node_i) vvtune lin 3 1meg 3meg 1
setplot previous
write contributions_i.raw
noise v(node_q) vvtune lin 3 1meg 3meg 1
setplot previous
write contributions_q.raw
unset sqrnoise

* poly resistors against 4kTR, with R the real part of the impedance that .noise sees
alter @vvtune[acmag] = 0
alter @ippd[acmag] = 1
alter @ihigh[acmag] = 1
ac lin 3 1meg 3meg
let r_ppd = real(v(rppd_top)[1])
let r_high = real(v(rhigh_top)[1])
set r_ppd_value = $&r_ppd
set r_high_value = $&r_high
echo "r_ppd_ohm = $&r_ppd"
echo "r_high_ohm = $&r_high"
noise v(rppd_top) ippd lin 3 1meg 3meg
setplot previous
let ratio = onoise_spectrum[1]^2/(4*boltz*$temp_value*$r_ppd_value)
echo "rppd_noise_ratio = $&ratio"
noise v(rhigh_top) ihigh lin 3 1meg 3meg
setplot previous
let ratio = onoise_spectrum[1]^2/(4*boltz*$temp_value*$r_high_value)
echo "rhigh_noise_ratio = $&ratio"
.endc
.end
