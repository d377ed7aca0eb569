westwind-iq detector: 2 MHz, 200 mV quadrature sine against the dc replica

xbias vdda 0 pd pdb ib_tune ib_amp bias_ok bias_reference
xamp vdda 0 vref_in outi outq ib_amp pd pdb clamp clampb vcm vclampi vatt vagc vagcref amplitude_control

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

* next stages: tune converter diode on ib_tune, steering gates on vagc
xload_tune ib_tune ib_tune 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.7u pd=4.7u
cvagc vagc 0 20f

* outputs as the integrators drive them, through the 1 pF load node
* the sines are scaled from the vcm tap, so the figure compares against the string as the macro does
bi outi_src 0 v = v(vcm) + 0.2*(v(vref_in)/1.0)*cos(2*pi*2e6*time)*(time > 2u)
bq outq_src 0 v = v(vcm) - 0.2*(v(vref_in)/1.0)*sin(2*pi*2e6*time)*(time > 2u)
ri outi_src outi 2k
rq outq_src outq 2k
cli outi 0 1p
clq outq 0 1p

.option method=gear reltol=1e-4

.control
save v(xamp.pdet) v(xamp.prep) v(vcm)
tran 5n 20u
meas tran pdet avg v(xamp.pdet) from=15u to=20u
meas tran prep avg v(xamp.prep) from=15u to=20u
let error = (pdet - prep)/0.2*100
echo "error_pct = $&error"
.endc
.end
