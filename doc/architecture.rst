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

Detector and reference
----------------------

A step of VREF moves VCM, and so the centre of the oscillation, by 0.55 times the step. In the first circuit VCM settles in about 0.1 us and feeds the reference arms of every OTA, so the state is displaced from its new centre and the envelope jumps by up to 78 mV for a 21 mV step of the reference. The reference arms of the integrator and regenerative OTAs, and the return tap of the tune converter, are therefore fed through rhigh RC filters with a time constant of about 5 us (five periods at 1 MHz). A switch shorts each filter while clamped, so the wake is unchanged.

The centre of the oscillation then follows the filtered VCM, while the amplitude reference must step at once for the agc row to measure the loop. The detector therefore reads the amplitude about the filtered centre. The AGC error amplifier takes two differences into one load: the trough follower against the replica follower, and a follower on VCM against an equal follower on the filtered VCM. The error is then (VCM - A) - (VCM - 200 mV scaled) with the centre's lag removed. Both centre followers carry the replica's bleed, so their conduction offsets cancel.

The trough detector follows a rising amplitude at once and a falling amplitude only at its bleed slew. Its bleed and hold capacitor are chosen so that it follows a 10% fall within about two cycles at 2 MHz, and the detector row is held at 1 MHz and 4 MHz as well as 2 MHz.

Tuning current
--------------

The pedestal is derived from the constant-gm reference, so f_low goes as 1/(RC) and rises by about 19% with res and cap at their low ends (0.915 MHz at tt becomes about 1.09 MHz). The pedestal is cut so that f_low at tt is 0.80 MHz or less.

The converter leg passes through a limiting NMOS biased by a copy of the reference current, so the leg carries the lesser of the converter current and about 1.25 times the typical full-scale current. The converter slope is set so that it reaches that limit between 0.8 and 0.9 V at tt and near 0.9 V at ss_cold, so the top of the range at ss_cold is reached by the converter, and at ff_hot and above 0.9 V the current stays bounded.

The integrator input pair, diode loads, tail and output mirrors are widened so that every device keeps 50 mV of VDS above saturation at the bounded full-scale current, 1.08 V, ss, -40 C, with the outputs at VCM -+ 230 mV. The NMOS output mirror's diode stays near VCM at the 2 MHz current, so the systematic offset read by the detector stays small.

Supplies
--------

The VDDA domain must be safe with VDDD absent. Each level shifter gets a long PMOS from VDDA to its latch node, gated by VDDD, which forces the power-down and clamped states while VDDD is below a threshold and is off (subthreshold) once VDDD is up. bias_ok also requires VDDA above about 1.0 V, from a detector that runs on the reference current and is off in power-down.

The string top switches have their wells on VREF rather than VDDA, so VREF present before VDDA cannot forward-bias a junction into VDDA. The strings' bottom ends stay on VSSA in power-down, so every tap rests at ground and no tap floats.

Drawn core
----------

The integrators cell is drawn: two OTAs beside one common-centroid cap_cmim array with a ring of dummies, the attenuator capacitors and rhigh resistors matched between I and Q and between signal and reference arms, and the four attenuator nets short, shielded by VSSA and away from OUTI and OUTQ (5 fF or less from each output to the other's attenuator node). R2 is set from the extracted capacitance of the attenuator nets.
