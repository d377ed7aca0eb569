westwind-iq datasheet
=====================

westwind-iq is a quadrature sine-wave VCO macro on IHP SG13G2 for an impedance-measurement chip. It gives I and Q
sines of 200 mV peak about VCM = 0.55 V, tunable from 1 to 4 MHz by VTUNE, except with slow transistors at 1.08 V
at 27 C and above, where the top of the range falls short of 4 MHz, from one analog supply of 1.08 to 1.32 V, over
-40 to 85 C. It powers down to under 250 nA on VDDA and wakes to a regulated amplitude under the control of its
own sequencer, which asserts READY once the amplitude has settled.

The oscillator is the quadrature transconductance-amplifier-capacitor loop of Rodriguez-Vazquez et al., "On the
Design of Voltage-Controlled Sinusoidal Oscillators Using OTA's" (Section III-A). Two OTA-C integrators, one of
them inverting, form a lossless loop with ω0 = Gm/C. A steerable regenerative OTA on each integrator node sets
the damping, and an automatic gain control with no limiter (Section IV-B) steers both until the damping returns
to zero at the amplitude that VREF sets.

Block diagram
-------------

::

              VREF                                VTUNE (through 10 kOhm)
                |                                     |
      +---------v----------+    ib_tune   +-----------v--------------+
      |  bias_reference    |------------->|  tune_converter          |
      |  beta multiplier,  |              |  degenerated V-to-I,     |
      |  supply sense      |              |  pedestal, bound         |
      +---------^----------+              +---+------------------+---+
                | pd     bias_ok         itune|            iregen|
                |          |        +---------v-------+  +-------v----------+
    CLK -->[wake_sequencer]+clamp-->|  integrators    |  | regenerative_pair|
    PD  -->[  (VDDD)      ]-READY   |  OTA1: Q -> I   |<-|  -g on OUTI      |
           [level shifters]         |  OTA2: I -> -Q  |<-|  -g on OUTQ      |
                                    |  2 x cap_cmim   |  +-------^----------+
                                    +---+--------+----+          | vagc
                                        |OUTI    |OUTQ   +-------+-----------+
                                        +--------+------>| amplitude_control |
                                                         | crest and trough  |
                                                         | detectors, AGC    |
                                                         +-------------------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - analog supply, 1.08 to 1.32 V
   * - VDDD, VSSD
     - supply
     - sequencer and interface cells, 1.08 to 1.32 V, independent of VDDA
   * - VTUNE
     - input
     - 0.2 to 0.9 V, a gate
   * - VREF
     - input
     - 1.0 V reference, loaded by resistor strings only while awake. It must be valid before PD is released,
       and before VDDA reaches 0.6 V while PD is low, because the macro wakes only with VDDA above VREF.
   * - PD
     - input
     - power-down, active high, asynchronous, VDDD level
   * - CLK
     - input
     - 10 MHz clock for the sequencer, VDDD level
   * - OUTI, OUTQ
     - output
     - quadrature sines about VCM, 200 mV peak, for 1 pF each
   * - READY
     - output
     - high once the amplitude has settled, VDDD level

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - VDDA, VDDD
     - 1.08 to 1.32 V
     - either may come up first
   * - Temperature
     - -40 to 85 C
     -
   * - VREF
     - 1.0 V
     - the amplitude and VCM scale with it
   * - VTUNE source resistance
     - up to 10 kOhm
     - every bench drives VTUNE through 10 kOhm
   * - Load on OUTI, OUTQ
     - 1 pF each
     - part of the integrating capacitance, so a larger load lowers the frequency
   * - CLK
     - 10 MHz
     - needed from PD release until READY

The sequencer holds clamp until bias_ok has been high for 40 clock cycles behind its synchronisers, and asserts
READY 150 cycles later. READY covers the wake alone. It stays high through a change of VTUNE or VREF while
awake, although a full-range step of VTUNE lowers the cycle peak for a few microseconds (vtune_step bench), so a
system that steps VTUNE must wait the settling time of that bench itself. The macro wakes only once VDDA exceeds
about 1.016 VREF (bias_ok_supply), and while awake it draws its VREF current from the reference into its
resistor strings and dividers (the osc bench prints it as iref_ua, in the table of bench figures below). CLK may stop once READY is high. The sequencer then holds its state, and PD or a loss of
bias_ok (VDDA below about 0.9 V) clamps the oscillator and clears READY asynchronously. A new wake needs CLK
again. The osc bench stops CLK 6 us after READY is due and measures the oscillator with the clock stopped.

Electrical characteristics
--------------------------

Every figure below is from the sign-off run of signoff/westwind.toml named in the README, at the five corners
of the locked limits: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, res and cap wcs), ff_hot (ff, 1.32 V,
85 C, res and cap bcs), ss_hot (ss, 1.08 V, 85 C, wcs) and ff_cold (ff, 1.32 V, -40 C, bcs). The source column
says whether a figure comes from the macro with the drawn integrators extracted (every other block from its
schematic), from a block bench on the schematic, or from the model. The mismatch rows are the spread of ten
fixed-seed samples at ss_cold. A row that names fewer corners (supply and power-down current, the low-supply
margin) is judged there alone.

.. characteristics written by make datasheet from here

.. list-table::
   :header-rows: 1
   :widths: 32 16 10 10 10 10 10 8

   * - Characteristic
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
     - Source
   * - Frequency at the VTUNE searched for 2 MHz
     - 1.9 to 2.1 MHz
     - 2.000
     - 1.993
     - 2.003
     - 1.989
     - 2.008
     - extracted
   * - Frequency at VTUNE = 0.2 V
     - at most 1.0 MHz
     - 0.554
     - 0.369
     - 0.819
     - 0.462
     - 0.663
     - extracted
   * - Frequency at VTUNE = 0.9 V
     - at least 4.0 MHz
     - 4.408
     - 4.002
     - 4.705
     - 3.255
     - 6.116
     - extracted
   * - Peak of OUTI, OUTQ about VCM
     - 170 to 230 mV
     - 201.2, 201.4
     - 197.0, 197.2
     - 202.6, 202.9
     - 198.9, 199.0
     - 201.3, 201.6
     - extracted
   * - Lowest to highest cycle peak, ten mismatch samples
     - 160 to 240 mV
     - 
     - 190.5 to 204.0
     - 
     - 
     - 
     - extracted
   * - THD of OUTI, OUTQ
     - at most 1 %
     - 0.32, 0.34
     - 0.93, 0.67
     - 0.17, 0.28
     - 0.41, 0.29
     - 0.58, 0.71
     - extracted
   * - I/Q phase error
     - within 3 deg
     - -0.72
     - -0.67
     - -0.81
     - -0.70
     - -0.75
     - extracted
   * - Wake time from PD low, sequencer included
     - at most 30 us
     - 5.8
     - 7.0
     - 6.4
     - 8.0
     - 9.0
     - extracted
   * - VDDA current at 2 MHz
     - at most 500 uA
     - 158.9
     - 
     - 
     - 
     - 
     - extracted
   * - VDDA current in power-down
     - at most 250 nA
     - 
     - 
     - 178.0
     - 
     - 
     - extracted
   * - The same with VDDD at 1.08 V, with VDDD absent
     - at most 250 nA
     - 
     - 
     - 180.4, 180.6
     - 
     - 
     - extracted
   * - AGC overshoot after a 10 % VREF step at VTUNE = 0.5 V
     - at most 25 %
     - 20.5
     - 1.6
     - 18.8
     - 3.9
     - 38.5
     - extracted
   * - The same at VTUNE = 0.2 V, 0.9 V
     - at most 25 %
     - 0.0, 0.9
     - 2.4, 2.9
     - 9.4, 2.4
     - 0.6, 4.5
     - 0.1, 41.5
     - extracted
   * - Settled peak at VTUNE = 0.2 V, least to most
     - 170 to 230 mV
     - 209.9 to 210.7
     - 207.8 to 208.5
     - 210.7 to 211.3
     - 209.0 to 209.6
     - 210.3 to 211.1
     - extracted
   * - Settled peak at VTUNE = 0.9 V, least to most
     - 170 to 230 mV
     - 197.2 to 197.3
     - 188.7 to 188.9
     - 200.3 to 200.3
     - 194.1 to 195.1
     - 197.9 to 198.1
     - extracted
   * - Lowest cycle peak after a VTUNE step up, down
     - at least 100 mV
     - 120.2, 179.6
     - 146.1, 175.1
     - 99.1, 207.5
     - 99.5, 215.2
     - 150.0, 210.4
     - extracted
   * - Settling within 10 % after the step up, down
     - at most 30 us
     - 3.7, 9.4
     - 1.5, 2.6
     - 5.5, 10.1
     - 9.4, 12.7
     - 2.3, 0.8
     - extracted
   * - READY after settling, near 2 MHz, at 0.2 V, at 0.9 V
     - at least 0 us
     - 13.4, 6.8, 13.3
     - 12.3, 11.5, 10.9
     - 12.8, 6.1, 13.6
     - 11.3, 11.9, 5.4
     - 10.2, 7.9, 12.5
     - extracted
   * - Supplies ramped from zero, READY after settling, wake from the second ramp
     - at least 0 us, at most 30 us
     - 12.7, -3.6
     - 13.1, -0.7
     - 13.3, -4.2
     - 11.2, 1.2
     - 10.2, -1.1
     - extracted
   * - VREF before VDDA: VDDA on 1 MOhm (mV), VREF current (uA)
     - at most 100 mV, 1 uA
     - 0.32, 0.0011
     - 0.022, 1.6e-05
     - 1.3, 0.052
     - 0.9, 0.0023
     - 0.098, 0.00029
     - extracted
   * - Reference start-up
     - at most 3 us
     - 0.31
     - 0.33
     - 0.29
     - 0.35
     - 0.27
     - schematic
   * - VDDA at which the macro may wake, and falls back
     - 0.95 to 1.05 V, 0.8 to 0.98 V
     - 1.016, 0.905
     - 1.014, 0.899
     - 1.019, 0.912
     - 1.018, 0.911
     - 1.015, 0.901
     - schematic
   * - Integrator VDS margin at full scale
     - at least 50 mV
     - 82.0
     - 76.0
     - 57.9, 65.0
     - 33.8
     - 135.2, 95.1
     - schematic
   * - Detector error at 2, 1 and 4 MHz
     - within 5 %
     - 0.0, 1.3, 0.1
     - -0.5, -0.0, -0.1
     - 0.6, 3.2, 0.1
     - -0.7, 0.2, -0.8
     - 0.6, 2.3, 0.9
     - schematic
   * - Sequencer testbench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     - 
     - 
     - 
     - 
     - Icarus
   * - Sequencer flow: violations, slack at the slow and fast corners (ns)
     - 0, at least 0, at least 0
     - 0, 0.384, 0.132
     - 
     - 
     - 
     - 
     - routed layout
   * - Worst THD of either output, ten mismatch samples
     - at most 1 %
     - 
     - 0.66 to 1.20
     - 
     - 
     - 
     - extracted
   * - Settled peak at VTUNE = 0.2 V, ten mismatch samples
     - 160 to 240 mV
     - 
     - 196.8 to 215.6
     - 
     - 
     - 
     - extracted
   * - READY after settling at VTUNE = 0.2 V, ten mismatch samples
     - at least 0 us
     - 
     - 9.3 to 11.7
     - 
     - 
     - 
     - extracted
   * - Wake time at VTUNE = 0.2 V, 0.9 V
     - at most 30 us
     - 12.5, 5.9
     - 7.7, 8.4
     - 13.1, 5.5
     - 7.4, 13.9
     - 11.3, 6.7
     - extracted
   * - Tuning current when the clamps open against settled, VTUNE = 0.2 V
     - within 10 %
     - +0.000
     - +0.002
     - +0.000
     - +0.001
     - +0.000
     - schematic
   * - Envelope drift over the last 5 us, near 2 MHz, at 0.2 V, at 0.9 V
     - within 1 %
     - -0.03, -0.08, +0.01
     - -0.01, -0.02, +0.07
     - -0.00, -0.01, +0.00
     - +0.18, +0.02, +0.26
     - -0.03, -0.04, -0.01
     - extracted
   * - Settled amplitude change after a 100 mV VDDA step
     - within 2 %
     - -0.02
     - +0.41
     - -0.01
     - +0.43
     - +0.03
     - extracted
   * - Model against transistors at 2 MHz
     - within 3 %
     - -1.05
     - -1.42
     - -0.99
     - -0.17
     - -2.67
     - model
   * - Model against transistors at VTUNE = 0.2 V, 0.9 V
     - within 3 %
     - -2.96, -0.48
     - -3.98, -1.07
     - -3.21, -0.64
     - -2.67, -0.55
     - -4.45, -2.03
     - model
   * - Model frequency at VTUNE = 0.2 V, 0.9 V
     - at most 1.0, at least 4.0 MHz
     - 0.537, 4.387
     - 0.354, 3.960
     - 0.793, 4.675
     - 0.450, 3.238
     - 0.633, 5.992
     - model

.. end of the characteristics written by make datasheet

The benches also print figures that no row judges. The centre of each output is its mean over the settled
cycles at 2 MHz, and the supply figures come from a step of VDDA by 100 mV (up, or down from 1.32 V) once the
amplitude has settled at 2 MHz, compared over 8 us before the step and the last 8 us of the run, 39 us after it.

.. bench figures written by make datasheet from here

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
   * - Centre of OUTI at 2 MHz (mV)
     - 551.5
     - 559.9
     - 546.4
     - 549.9
     - 554.1
   * - Centre of OUTQ at 2 MHz (mV)
     - 545.0
     - 533.6
     - 555.1
     - 537.5
     - 550.3
   * - VDDA current at 2 MHz (uA)
     - 158.9
     - 133.3
     - 185.5
     - 227.5
     - 109.1
   * - VREF current while awake (uA)
     - 30.7
     - 27.6
     - 34.8
     - 27.5
     - 34.6
   * - Tuning current of one integrator at 2 MHz (uA)
     - 2.6
     - 2.4
     - 2.7
     - 4.0
     - 1.6

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
   * - VDDA step (mV)
     - 100.0
     - 100.0
     - -100.0
     - 100.0
     - -100.0
   * - Frequency pushing at 2 MHz (%/V)
     - 46.0
     - 69.9
     - 36.3
     - 49.1
     - 52.2
   * - Settled amplitude change (%)
     - -0.0
     - 0.4
     - -0.0
     - 0.4
     - 0.0

.. end of the bench figures written by make datasheet

The sequencer passes its testbench around a model of the analog side with no failure and no unknown output
after reset (Icarus), and the stock OpenROAD flow routes it with no violation and positive slack at the slow
and fast corners with a 5% derate (doc/architecture.rst, Sequencer flow).

Output noise
------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the output noise is an
estimate. The noise current of the integrator and regenerative OTAs at each output node comes from .noise of
the five analog blocks on the schematic at tt, biased as at 2 MHz with the outputs held at the centre. Each
node's noise current, against its capacitance and the 200 mV amplitude, gives the phase noise as for a tank
with zero net damping, and the AGC removes the amplitude noise inside its bandwidth. The kit's rppd and rhigh
were checked to make their thermal noise in .noise (density over 4kTR of 1.000 and 1.001). The method, the
densities and the limits of the estimate are in doc/noise.rst (make noise, schematic, tt).

.. list-table::
   :header-rows: 1

   * - Offset from 2 MHz
     - Phase noise (dBc/Hz)
     - Phase and amplitude (dBc/Hz)
   * - 10 kHz
     - -79.5
     - -79.4
   * - 100 kHz
     - -99.5
     - -97.6
   * - 1 MHz
     - -119.5
     - -116.5

Flicker upconversion and the noise of the tuning current are not in the estimate, so the close-in figures
are optimistic.

Curves
------

.. figure:: tuning_curve.png

   Tuning curve at tt: the model fitted to the block simulations of the model bench, from VTUNE = 0 to 1.2 V,
   with transistor wakes (extracted integrators) beside it. The shaded band is the specified VTUNE range
   (make curves, doc/model.rst).

.. figure:: spectrum_2mhz.png

   Spectrum of OUTI at the 2 MHz point, from a 1 ms run of the model at tt (make curves). The model carries odd
   harmonics only, and the transistor THD is in the table above.

.. figure:: wake.png

   Wake at 2 MHz, tt, from the osc bench of the sign-off run (extracted integrators, sequencer in d_cosim):
   PD falls at 1 us, the clamps open when bias_ok has been high for 40 cycles, and READY follows 150 cycles
   later.

.. figure:: integrators_layout.png

   The integrators cell (256 by 203 um): two OTAs with common-centroid input quads, one common-centroid
   cap_cmim array of 32 units with a ring of dummies, and the attenuator arms kept short and shielded.

Model
-----

A continuous-time Verilog-A model (model/westwind_iq.va) follows the quadrature equations with the integrator
Gm against VTUNE, the OTAs' excess phase, the regenerative conductance against vagc, the detector gain and the
AGC integrator. The model bench fits it at each corner from block simulations and holds it to settled
transistor wakes near 2 MHz and at VTUNE = 0.2 V and 0.9 V (model_frequency, model_frequency_low and
model_frequency_high, within 3%). doc/model.rst gives its equations, its fitted parameters and its
tuning curve and spectrum.
