Behavioural model
=================

model/westwind_iq.va is a continuous-time Verilog-A model of the macro, compiled by OpenVAF. It follows the
quadrature equations of the oscillator with the parameters that the model bench fits to block simulations of
the same corner. It carries the tuning curve and long spectra, which the transistor macro cannot run inside
CI, and it is held to settled transistor wakes by the rows model_frequency (near 2 MHz), model_frequency_low
(VTUNE = 0.2 V) and model_frequency_high (VTUNE = 0.9 V) at every corner.

Equations
---------

The model has the ports OUTI, OUTQ, VTUNE and CLAMP. With x\ :sub:`i` and x\ :sub:`q` the output voltages
about VCM, each node obeys

.. math::

   C_i \dot x_i = g_{m,i} V_L \tanh(y_q / V_L) - G(v_{agc})\, x_i

   C_q \dot x_q = -g_{m,q} V_L \tanh(y_i / V_L) - G(v_{agc})\, x_q

where y is the input of each integrator behind a first-order lag, τ ẏ = x − y, so that the excess phase of
each integrator at 2 MHz is atan(ω τ). The integrator transconductance follows VTUNE through the pedestal,
the converter's turn-on and the full-scale bound:

.. math::

   s = V_s \ln\left(1 + e^{(V_{TUNE} - V_{on})/V_s}\right), \qquad
   g_m = g_{ped} + k\, \frac{s}{\left(1 + (s/V_{top})^n\right)^{1/n}}

and g\ :sub:`m,i` and g\ :sub:`m,q` split g\ :sub:`m` by the measured ratio of the two integrators. The
output-referred linear range V\ :sub:`L` is fitted at six knots of VTUNE (0.2, 0.35, 0.45, 0.55, 0.7 and
0.9 V) and interpolated linearly between them. A power law of g\ :sub:`m` through three of these points
compressed the pedestal's range too far and read 4 to 11% low at 0.2 V. The net node
conductance (integrator output conductance and attenuator loss less the regenerative OTA) is

.. math::

   G(v_{agc}) = \frac{g_m}{g_{m,fit}} \left(G_{mid} - G_{half} \tanh\frac{v_{agc} - V_c}{V_w}\right)

with v\ :sub:`agc` taken above the steering reference. The full-wave detector sees the envelope
√(x\ :sub:`i`\ ² + x\ :sub:`q`\ ²), which equals the peak of either output for two sines in quadrature. The
AGC integrator is a PI stage, with C\ :sub:`agc` v̇\ :sub:`int` = i\ :sub:`e` and
v\ :sub:`agc` = v\ :sub:`int` + R\ :sub:`z` i\ :sub:`e`, where the error current is

.. math::

   i_e = g_{agc}\, k_{det}\, (A_{ref} - \sqrt{x_i^2 + x_q^2})

While CLAMP is high the outputs are held at VCM + A\ :sub:`clamp` and VCM, and v\ :sub:`int` at the preset,
as the macro holds them, so a release starts the model from the same state. The model uses no cross, timer,
transition, idtmod or absdelay.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block simulation
   * - gm_pedestal, gm_slope, v_on, v_soft, v_top, bound_order
     - g\ :sub:`m` against VTUNE
     - AC at 2 MHz of the five analog blocks, outputs held at the filtered centre, VTUNE 0 to 1.2 V through
       10 kOhm (benches/model_blocks.sp), the geometric mean of the two integrators, fitted on relative error
       with the 2 MHz point weighted five times
   * - gm_ratio, c_i, c_q, tau_i, tau_q
     - integrator balance, node capacitance, excess phase
     - the same AC at the VTUNE that the fitted curve puts at 2 MHz: transadmittance magnitude and phase,
       and the imaginary part of each node's admittance (1 pF load, wire estimate and every gate included)
   * - lin_vtune_1 to 6, lin_range_1 to 6
     - linear range at six knots
     - dc sweep of OUTQ by ±240 mV with OUTI held, at each knot, a tanh fitted to each
   * - g_mid, g_half, v_centre, v_width
     - net node conductance against vagc
     - AC of the OUTI node at that VTUNE for vagc from 60 mV below to 80 mV above the steering reference
   * - amp_ref, det_gain, agc_gm, r_zero, c_agc
     - detector and AGC integrator
     - the detector bench (benches/detector.sp) at 2 MHz with the regenerative tail current of that VTUNE:
       the settled amplitude, the rectified sum per volt of amplitude, the error current per volt of that
       sum, and the impedance of the PI network at 10 kHz
   * - vcm, amp_clamp, vagc_preset
     - wake state
     - operating point of the string taps

Agreement
---------

After the fit, the bench runs the transistor macro (extracted integrators, every other block from its
schematic, the sequencer through d_cosim) for 36 us at the VTUNE that the model puts at 2 MHz, and measures
the frequency of OUTI from 26 to 36 us, after the AGC has settled. Where that is more than 2.5% from 2 MHz
(half the window of the function row), it takes one step along the model's slope and runs the transistors
again. It then wakes the transistors the same way at VTUNE = 0.2 V and 0.9 V. The model runs at the three
VTUNE values for 60 us, and model.f_err_pct, f_err_low_pct and f_err_high_pct are the model's frequencies
from 45 to 60 us against the transistors'. The model_range bench fits the model in the same way and runs it at
the ends of the range alone, without transistor wakes, for the rows model_tune_low and model_tune_high. The
planted fault on the converter's limit then reruns only that short bench.

The frequency of the model at 2 MHz is g\ :sub:`m` cos φ / (2π C) with g\ :sub:`m` lowered by the
describing function of the tanh at the settled amplitude. The small-signal g\ :sub:`m` alone reads about 3%
high, because at 200 mV the integrators' transfer is already compressed by that much.

Fitted parameters
-----------------

The parameters that the model bench fitted at each corner of the sign-off run named in the README, with the
comparison that gives model_frequency and the model's frequency at the ends of the tuning range.

.. parameters written by make datasheet from here

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
   * - VTUNE of the fit point (V)
     - 0.4762
     - 0.5848
     - 0.3694
     - 0.5484
     - 0.4347
   * - gm_pedestal (uS)
     - 23.82
     - 18.72
     - 29.23
     - 20.47
     - 28.5
   * - gm_slope (uS/V)
     - 534.7
     - 666
     - 431.5
     - 363.8
     - 820.9
   * - v_on (V)
     - 0.3732
     - 0.4857
     - 0.2685
     - 0.3702
     - 0.3826
   * - v_soft (mV)
     - 29.16
     - 23.5
     - 33.03
     - 34.27
     - 23.16
   * - v_top (V)
     - 0.2957
     - 0.2381
     - 0.3494
     - 0.3379
     - 0.2518
   * - bound_order
     - 3.758
     - 3.715
     - 3.909
     - 4.09
     - 3.627
   * - gm_fit (uS)
     - 79.12
     - 84.3
     - 73.33
     - 84.26
     - 73.14
   * - gm_ratio
     - 1.014
     - 1.012
     - 1.016
     - 1.011
     - 1.017
   * - linear range at 0.2 V (V)
     - 0.2786
     - 0.1925
     - 0.3965
     - 0.3509
     - 0.2031
   * - linear range at the fit point (V)
     - 0.5401
     - 0.4036
     - 0.6657
     - 0.8063
     - 0.3433
   * - linear range at 0.9 V (V)
     - 1.058
     - 0.7424
     - 1.394
     - 1.175
     - 0.8524
   * - c_i (pF)
     - 6.302
     - 6.754
     - 5.852
     - 6.76
     - 5.847
   * - c_q (pF)
     - 6.266
     - 6.718
     - 5.816
     - 6.724
     - 5.812
   * - excess phase, I (deg)
     - 3.507
     - 3.151
     - 4.02
     - 3.141
     - 4.004
   * - excess phase, Q (deg)
     - 2.91
     - 2.458
     - 3.537
     - 2.484
     - 3.54
   * - g_mid (uS)
     - 7.613
     - 8.354
     - 7.234
     - 10.32
     - 5.705
   * - g_half (uS)
     - 19.1
     - 19.2
     - 19.06
     - 23.33
     - 15.35
   * - v_centre (mV)
     - -3.715
     - -3.453
     - -3.741
     - -6.929
     - -1.683
   * - v_width (mV)
     - 72.32
     - 56.74
     - 84.44
     - 91.81
     - 54.37
   * - amp_ref (mV)
     - 200
     - 198.8
     - 201.3
     - 198.8
     - 200.6
   * - det_gain
     - 1.633
     - 1.684
     - 1.58
     - 1.593
     - 1.673
   * - agc_gm (uS)
     - 0.3293
     - 0.2542
     - 0.4155
     - 0.2775
     - 0.3978
   * - r_zero (kOhm)
     - 447.2
     - 649.6
     - 293.8
     - 488.2
     - 390.6
   * - c_agc (pF)
     - 15.05
     - 16.55
     - 13.55
     - 16.56
     - 13.54
   * - VTUNE of the comparison (V)
     - 0.4813
     - 0.5931
     - 0.3737
     - 0.5539
     - 0.4401
   * - transistors (MHz)
     - 2.018
     - 2.026
     - 2.016
     - 2.001
     - 1.997
   * - model (MHz)
     - 1.997
     - 1.997
     - 1.996
     - 1.997
     - 1.944
   * - model_frequency (%)
     - -1.046
     - -1.417
     - -0.991
     - -0.1708
     - -2.671
   * - model at 0.2 V (MHz)
     - 0.5372
     - 0.3538
     - 0.7926
     - 0.4498
     - 0.6326
   * - transistors at 0.2 V (MHz)
     - 0.5536
     - 0.3685
     - 0.8188
     - 0.4621
     - 0.6621
   * - model error at 0.2 V (%)
     - -2.961
     - -3.98
     - -3.205
     - -2.672
     - -4.446
   * - model at 0.9 V (MHz)
     - 4.387
     - 3.96
     - 4.675
     - 3.238
     - 5.992
   * - transistors at 0.9 V (MHz)
     - 4.408
     - 4.003
     - 4.705
     - 3.256
     - 6.116
   * - model error at 0.9 V (%)
     - -0.4764
     - -1.073
     - -0.6416
     - -0.5525
     - -2.029

.. end of the parameters written by make datasheet

Tuning curve and spectrum
-------------------------

`make curves` runs the model bench at tt, then the model from VTUNE = 0 to 1.2 V in steps of 50 mV, a long
run of the model at the 2 MHz point, and transistor wakes at five VTUNE values beside the curve.

.. figures written by make curves from here

Model and transistors at the 2 MHz point (tt):

.. list-table::
   :header-rows: 1

   * - VTUNE (V)
     - Transistors (MHz)
     - Model (MHz)
     - Error (%)
   * - 0.4779
     - 2.0000
     - 1.9768
     - -1.16

Tuning curve (model, tt), with the transistor wakes beside it:

.. list-table::
   :header-rows: 1

   * - VTUNE (V)
     - Model (MHz)
     - Model peak (mV)
     - Transistors (MHz)
   * - 0.00
     - 0.553
     - 199.1
     -
   * - 0.05
     - 0.553
     - 199.1
     -
   * - 0.10
     - 0.553
     - 199.1
     -
   * - 0.15
     - 0.553
     - 199.1
     -
   * - 0.20
     - 0.554
     - 199.1
     - 0.585
   * - 0.25
     - 0.558
     - 199.0
     -
   * - 0.30
     - 0.579
     - 198.9
     - 0.614
   * - 0.35
     - 0.684
     - 198.6
     -
   * - 0.40
     - 1.021
     - 197.9
     -
   * - 0.45
     - 1.606
     - 197.5
     -
   * - 0.50
     - 2.274
     - 197.4
     -
   * - 0.55
     - 2.915
     - 197.4
     -
   * - 0.60
     - 3.463
     - 197.4
     - 3.453
   * - 0.65
     - 3.882
     - 197.5
     -
   * - 0.70
     - 4.173
     - 197.5
     -
   * - 0.75
     - 4.363
     - 197.5
     - 4.445
   * - 0.80
     - 4.485
     - 197.5
     -
   * - 0.85
     - 4.564
     - 197.5
     -
   * - 0.90
     - 4.614
     - 197.6
     - 4.629
   * - 0.95
     - 4.648
     - 197.6
     -
   * - 1.00
     - 4.671
     - 197.6
     -
   * - 1.05
     - 4.688
     - 197.6
     -
   * - 1.10
     - 4.699
     - 197.6
     -
   * - 1.15
     - 4.707
     - 197.6
     -
   * - 1.20
     - 4.714
     - 197.6
     -

Long spectrum of OUTI (model, tt, VTUNE 0.4779 V, 1976 whole cycles from 200 us to 1200 us): fundamental 1.9768 MHz, THD 0.286 %.

.. list-table::
   :header-rows: 1

   * - Harmonic
     - Level (dBc)
   * - 2
     - below -150
   * - 3
     - -50.9
   * - 4
     - below -150
   * - 5
     - -88.7
   * - 6
     - below -150
   * - 7
     - -134.4

.. end of the figures written by make curves

Limits
------

The model holds no supply, temperature or process dependence of its own. Each corner has its own fit. The
net conductance is fitted at the 2 MHz point and scaled with g\ :sub:`m` elsewhere, so the settled vagc at the
ends of the range is an estimate. The envelope detector has no ripple and no droop, and the tanh is odd, so
the model's spectrum carries odd harmonics only, and its THD comes from the integrators' compression alone. The model is
noiseless and has no power-down.
