westwind-iq integrators cell: gm of one integrator at the tuning current of 2 MHz at each corner

vdda vdda 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
vcl clamp_src 0 0
rcl clamp_src clamp 1k
vclb clampb_src 0 {vdd}
rclb clampb_src clampb 1k

* taps as the vref strings give them, vcm through the follower's output resistance
vvcm vcm_src 0 0.55
rvcm vcm_src vcm 1k
vvatt vatt_src 0 0.775
rvatt vatt_src vatt 50k
vvcl vcl_src 0 0.75
rvcl vcl_src vclampi 50k

* tails from current sources, since the cell has no converter; outputs held, outq driven
iti vdda itune_i {itune_ua*1e-6}
itq vdda itune_q {itune_ua*1e-6}
vi outi 0 0.55
vq outq 0 0.55 ac 1
xcell vdda 0 outi outq gi gq grefi grefq vcm vatt vclampi itune_i itune_q pd clamp clampb integrators

* the regenerative gates and wiring outside the cell on each attenuator node
xwgi gi 0 cparasitic c=20f
xwgq gq 0 cparasitic c=20f
xwri grefi 0 cparasitic c=20f
xwrq grefq 0 cparasitic c=20f

.option method=gear reltol=1e-4

.control
op
ac lin 1 2meg 2meg
let gm_us = mag(i(vi))*1e6
let phase_deg = 180/pi*cph(i(vi)/v(outq))
echo "gm_us = $&gm_us"
echo "phase_deg = $&phase_deg"
.endc
.end
