Architecture
============

westwind-iq is the quadrature transconductance-amplifier-capacitor loop of Rodriguez-Vazquez et al., "On the Design of Voltage-Controlled Sinusoidal Oscillators Using OTA's" (Section III-A), with its amplitude held by automatic gain control and no limiter (Section IV-B). Two OTA-C integrators, one inverting, form a lossless loop with w0 = Gm/C. A steerable regenerative OTA on each integrator node cancels the loss of that node, and a trough detector with a replica drives a PI integrator that steers both regenerative OTAs until the damping returns to zero. The block diagram and ports are in the README.

This page gives the design as changed for the whole tuning range. The figures quoted from the first circuit come from its sign-off run on the schematic, or from AC runs of the integrators and regenerative_pair cells at tt with ideal bias (integrator loss at OUTI, regeneration at OUTI for OUTI driven alone).

Loss and regeneration across the range
--------------------------------------

The loss that the regeneration must cancel is mostly the output conductance of the integrator OTA, seen at each node together with the attenuator's resistive arm and the regenerative OTA's own output conductance. In the first circuit it grows much faster than the regeneration available per volt of steering.

.. list-table::
   :header-rows: 1

   * - Tuning current
     - Integrator Gm
     - Loss at OUTI
     - Regeneration per volt of vagc near balance
   * - 1 uA (pedestal)
     - 44 uS
     - 3.8 uS
     - 100 uS/V
   * - 5 uA (2 MHz)
     - 81 uS
     - 8.8 uS
     - 150 uS/V
   * - 22 uA (full scale)
     - 145 uS
     - 23.4 uS
     - 166 uS/V

The loss grows about as itune^0.6. The steering pair (W/L of 0.5 in strong inversion) splits less per volt as its tail grows, which nearly cancels the growth of the regenerative pairs' gm, so the regeneration per volt grows as itune^0.16. The settled vagc must then move by about 115 mV over the range, further than the AGC integrator can follow at release.

The steering pair moves to weak inversion (inversion coefficient below 0.1 at the full-scale tail), so its split is tanh(dV/2nUT) whatever the tail current, and the regenerative pairs stay in moderate inversion, where their gm grows about as itune^0.6, like the loss. The regeneration per volt of vagc then scales with the loss, and the fraction of the reach needed to cancel it stays nearly constant over VTUNE. The target is a settled vagc within 30 mV over VTUNE 0.2 to 0.9 V at each corner. The reach at balance is about twice the loss at every point of the range, so that the oscillation restarts after a fast VTUNE step.

With the steering slope three to five times steeper, the AGC integrator's gain falls in proportion. The loop crossover then scales with the regeneration (about itune^0.6) and w0 with Gm (about itune^0.4), so crossover in cycles changes by less than a factor of two over the range. The PI zero is placed for the low end, and the margin is checked at both ends. The vagc preset at release stays within the loop's reach at both ends because the settled vagc no longer moves.

Centre and detector
-------------------

A step of VREF moves VCM, and so the centre of the oscillation, by 0.55 times the step. In the first circuit VCM settles in about 0.1 us and feeds the reference arms of every OTA, so the state is displaced from its new centre and the envelope jumps by up to 78 mV for a 21 mV step of the reference. The reference arms of the integrator and regenerative OTAs are therefore fed from a filtered and buffered VCM (vcmf). VCM passes an rhigh RC filter of about 5 us (five periods at 1 MHz) that carries no DC current, and a unity-gain follower with a long-channel NMOS input pair drives the reference arms from it. A switch shorts the filter while clamped, so the wake is unchanged. The converter's return tap is not filtered, because a step there moves every tail together and changes the frequency but not the damping.

The centre of the oscillation then follows vcmf while the amplitude reference steps at once. The detector is therefore made insensitive to the centre. It holds the crest and the trough of the outputs, with NMOS followers for the crest and PMOS followers for the trough, each against its own replica at VCM + 200 mV and VCM - 200 mV scaled by VREF. The AGC error amplifier adds the two differences in one load, an NMOS pair for the trough side and a PMOS pair for the crest side, so its balance is the peak-to-peak amplitude and a shift of the centre, or a systematic offset of an output, cancels to the mismatch of the two pairs' weights.

The detector's small-signal pole, I_bleed/(2 pi C_hold n UT), is fixed in absolute frequency, while the loop crossover grows with the regeneration. The crossover is therefore placed for the top of the range at the ff_hot bound, with the detector and ripple poles at least three times above it and the PI zero below the crossover at the bottom of the range. Droop and wake time are then checked at the bottom of the range. The detector row is held at 1 MHz and 4 MHz as well as 2 MHz.

Tuning current
--------------

The converter turns VTUNE into the tuning current of each integrator tail (itune_i, itune_q) and an equal current for each regenerative tail (iregen_i, iregen_q). A pedestal of one twentieth of the constant-gm reference keeps the oscillation alive at the bottom of the range, where it gives 0.40 uA at tt. Above it a degenerated NMOS leg adds current in proportion to VTUNE less its threshold.

The full-scale current is bounded without the spread of the constant-gm reference, whose current is 1.3 to 1.4 times typical at ff_hot. The leg passes through a thick-oxide limiting device whose replica carries a current set by VREF across an rppd resistor, so the bound spreads about as rppd does (about 10%). The bound is 11.2 uA at tt, and the current at VTUNE = 1.2 V is at most 1.15 times that at 0.9 V at every corner.

.. list-table::
   :header-rows: 1

   * - Tuning current
     - Integrator Gm
     - Loss at OUTI
   * - 0.40 uA (VTUNE = 0.2 V)
     - 25 uS
     - 1.4 uS
   * - 2.3 uA
     - 80 uS
     - 6.3 uS
   * - 11.2 uA (VTUNE = 0.9 V)
     - 181 uS
     - 23.7 uS

The end currents come from the integ bench at tt, the Gm and loss from AC runs of the integrators at tt with ideal bias. The integrator OTA mirrors its diode loads three times into the output, so the tail needs a third of the current for the same Gm. The tail is a thick-oxide device, 240/1 um, and the NMOS output mirror is thick-oxide as well, because their lower output conductance reduces both the loss and the even-order distortion of the single-ended output. The stack keeps at least 50 mV of VDS above saturation at the bound with the outputs at VCM -+ 230 mV, at every corner and at ff, 85 C and 1.08 V (integrator_vds_margin rows).

Supplies
--------

The VDDA domain must be safe with VDDD absent. A small detector on VDDA, high while VDDD is absent, forces both latch nodes of each level shifter, with a PMOS pull-up on one and an NMOS pull-down on the other, into the power-down and clamped states. bias_ok also requires VDDA above about 1.0 V, from a detector that runs on the reference current and is off in power-down.

VREF present before VDDA must not reach VDDA. The string top switches, and the converter divider's switch, have their wells on VREF, and their gates are pulled to VREF through rhigh and pulled down by an NMOS on pdb_a only while awake, so they are off whenever VDDA is absent. The strings' bottom ends stay on VSSA in power-down, so every tap rests at ground and no tap floats.

Drawn core
----------

The integrators cell is drawn by layout/integrators.py, a KLayout script that places the kit's PCells one at a time. Each OTA is one row: the input pair as a common-centroid ABBA quad, the NMOS output mirror interdigitated, and the PMOS loads and mirrors in the order P3 P4 P1 P2 P4 P3. The 32 integrating units and their dummies form one cap_cmim array of 10 by 6 units with a ring of dummies, the I and Q columns arranged IIQQQQII and joined by TM1 sheets, with grounded TM1 shield lines at every boundary between I and Q. The four attenuator arms (signal and reference, I and Q) are built alike, with rhigh resistors of straight 50 um segments and capacitors at a pitch of 15 um, and their nets run short on their own metal channels away from OUTI and OUTQ.

The extracted coupling from OUTI to OUTQ is 3.0 fF, from OUTQ to the I attenuator node 0.34 fF and from OUTI to the Q node 0.84 fF. The wiring adds 55 to 62 fF to each attenuator node, about 4% of the capacitive arm to ground, so R2 (250 um of rhigh) gives R1 C1 within about 7% of R2 C2 with the gate loads counted. The mismatch sets only a pole and zero near 150 kHz, far below the oscillation. Every macro bench simulates the extracted cell, with the fingers of each transistor merged into one device, and the estimated wire loads of the nets that leave the cell follow its ports on the left edge.
