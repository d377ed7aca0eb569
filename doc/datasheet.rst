westwind-iq datasheet
=====================

westwind-iq is a quadrature sine-wave VCO macro on IHP SG13G2 for an impedance-measurement chip. It gives I and
Q sines of 200 mV peak about VCM = 0.55 V, tunable from 1 to 4 MHz by VTUNE, from one analog supply of 1.08 to
1.32 V, over -40 to 85 C. It powers down to under 250 nA and wakes to a regulated amplitude under the control of
its own sequencer, which asserts READY once the amplitude has settled.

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
READY 150 cycles later. CLK may stop once READY is high. The sequencer then holds its state, and PD or a loss of
bias_ok (VDDA below about 0.9 V) clamps the oscillator and clears READY asynchronously. A new wake needs CLK
again. The osc bench stops CLK 6 us after READY is due and measures the oscillator with the clock stopped.

Electrical characteristics
--------------------------

Every figure below is from the sign-off run of signoff/westwind.toml named in the README, at the three corners
of the locked limits: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, res and cap wcs) and ff_hot (ff, 1.32 V,
85 C, res and cap bcs). The source column says whether a figure comes from the macro with the drawn
integrators extracted (every other block from its schematic), from a block bench on the schematic, or from the
model. The mismatch row is the spread of ten fixed-seed samples at ss_cold. A row that names one corner only
(supply and power-down current, the low-supply margin) is judged there alone.

.. characteristics written by make datasheet from here

.. list-table::
   :header-rows: 1
   :widths: 40 18 12 12 12 10

   * - Characteristic
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Frequency at the VTUNE searched for 2 MHz
     - 1.9 to 2.1 MHz
     - 1.998
     - 1.979
     - 2.004
     - extracted
   * - Frequency at VTUNE = 0.2 V
     - at most 1.0 MHz
     - 0.580
     - 0.394
     - 0.858
     - extracted
   * - Frequency at VTUNE = 0.9 V
     - at least 4.0 MHz
     - 4.628
     - 4.434
     - 4.739
     - extracted
   * - Peak of OUTI, OUTQ about VCM
     - 170 to 230 mV
     - 194.5, 194.7
     - 192.3, 192.5
     - 195.4, 195.8
     - extracted
   * - Lowest to highest cycle peak, ten mismatch samples
     - 160 to 240 mV
     - 
     - 181.6 to 207.1
     - 
     - extracted
   * - THD of OUTI, OUTQ
     - at most 1 %
     - 0.21, 0.39
     - 0.75, 0.58
     - 0.20, 0.47
     - extracted
   * - I/Q phase error
     - within 3 deg
     - -0.75
     - -0.70
     - -0.84
     - extracted
   * - Wake time from PD low, sequencer included
     - at most 30 us
     - 8.9
     - 10.4
     - 5.8
     - extracted
   * - VDDA current at 2 MHz
     - at most 500 uA
     - 146.9
     - 
     - 
     - extracted
   * - VDDA current in power-down
     - at most 250 nA
     - 
     - 
     - 173.3
     - extracted
   * - The same with VDDD at 1.08 V, with VDDD absent
     - at most 250 nA
     - 
     - 
     - 175.7, 175.9
     - extracted
   * - AGC overshoot after a 10 % VREF step, near 2 MHz
     - at most 25 %
     - 4.1
     - 6.4
     - 4.3
     - extracted
   * - The same at VTUNE = 0.2 V, 0.9 V
     - at most 25 %
     - 0.4, 1.8
     - 5.6, 6.3
     - 3.3, 0.4
     - extracted
   * - Settled peak at VTUNE = 0.2 V, least to most
     - 170 to 230 mV
     - 199.6 to 203.7
     - 177.3 to 181.7
     - 207.5 to 208.8
     - extracted
   * - Settled peak at VTUNE = 0.9 V, least to most
     - 170 to 230 mV
     - 190.9 to 192.5
     - 185.6 to 188.0
     - 188.7 to 190.2
     - extracted
   * - Lowest cycle peak after a VTUNE step up, down
     - at least 100 mV
     - 159.3, 205.3
     - 150.0, 179.3
     - 131.7, 208.2
     - extracted
   * - Settling within 10 % after the step up, down
     - at most 30 us
     - 1.5, 0.6
     - 1.6, 0.5
     - 5.5, 9.7
     - extracted
   * - READY after settling, near 2 MHz, at 0.2 V, at 0.9 V
     - at least 0 us
     - 10.3, 12.4, 12.3
     - 8.9, 2.3, 11.3
     - 13.3, 12.3, 12.6
     - extracted
   * - Supplies ramped from zero, READY after settling, wake from the second ramp
     - at least 0 us, at most 30 us
     - 11.0, -1.9
     - 9.2, -0.1
     - 11.8, -2.7
     - extracted
   * - VREF before VDDA: VDDA on 1 MOhm (mV), VREF current (uA)
     - at most 100 mV, 1 uA
     - 0.32, 0.0011
     - 0.017, 1.6e-05
     - 1.3, 0.052
     - extracted
   * - Reference start-up
     - at most 3 us
     - 0.31
     - 0.33
     - 0.29
     - schematic
   * - VDDA at which the macro may wake, and falls back
     - 0.95 to 1.05 V, 0.8 to 0.98 V
     - 1.016, 0.905
     - 1.014, 0.899
     - 1.019, 0.912
     - schematic
   * - Integrator VDS margin at full scale
     - at least 50 mV
     - 90.3
     - 73.3
     - 83.0, 68.8
     - schematic
   * - Detector error at 2, 1 and 4 MHz
     - within 5 %
     - -1.8, -0.0, -3.1
     - -1.9, -1.0, -3.4
     - -0.5, 2.7, -2.2
     - schematic
   * - Sequencer testbench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     - 
     - 
     - Icarus
   * - Sequencer flow: violations, slack at the slow and fast corners (ns)
     - 0, at least 0, at least 0
     - 0, 0.384, 0.132
     - 
     - 
     - routed layout
   * - Model against transistors at 2 MHz
     - within 3 %
     - -1.16
     - -1.85
     - -0.82
     - model
   * - Model frequency at VTUNE = 0.2 V, 0.9 V
     - at most 1.0, at least 4.0 MHz
     - 0.554, 4.614
     - 0.351, 4.339
     - 0.830, 4.748
     - model

.. end of the characteristics written by make datasheet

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
AGC integrator. The model bench fits it at each corner from block simulations and holds it to the transistors
at 2 MHz (model_frequency, within 3%). doc/model.rst gives its equations, its fitted parameters and its
tuning curve and spectrum.
