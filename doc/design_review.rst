Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and received only the requirements and the plan. A second reading of the plan and the specification added cases 12 to 16 later. Each finding was worked by hand or with small numeric models. The table gives the failing case, its severity, the fix, and the row or bench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Source degeneration in the integrator OTAs caps Gm at 2/Rs. With the degeneration that 2 MHz needs, the top of the range is near 2.7 MHz at tt.
     - high
     - No degeneration in the OTAs. Every OTA input that sees the swing goes through a compensated attenuator of about 0.27.
     - tune_high
   * - 2
     - A pair coupled directly to the outputs has no headroom at 1.08 V, ss, -40 C (NMOS source at 0.05 V with OUTI at 0.32 V, or PMOS source above the supply with OUTI at 0.78 V).
     - high
     - The attenuators' resistive arms return to vatt (0.75 V), which puts the pair's gate common mode near 0.70 V.
     - osc, THD rows at ss_cold
   * - 3
     - The peak detector's conduction offset is missing from a DC replica, so the amplitude would settle near 267 mV at tt.
     - high
     - Trough detector with six PMOS units on OUTI and OUTQ against one replica unit at VCM - 200 mV, each in its own well with the same bleed.
     - detector_error, amplitude_i, amplitude_q
   * - 4
     - VTUNE at 0.9 V through 10 kOhm keeps the converter NMOS on in power-down and passes about 22 uA.
     - high
     - A series switch opens the converter leg.
     - powerdown_current (pd holds VTUNE at 0.9 V)
   * - 5
     - Long devices leak more in this process, so 100 um of long off width leaks about 0.9 uA at ff, 85 C.
     - high
     - Short series switches in every branch, and gates driven to a rail.
     - powerdown_current at ff_hot
   * - 6
     - 10:1 in tail current gives only 5.4:1 in Gm near inversion coefficient 2.
     - medium
     - The tuning current spans about 17:1 from pedestal to full scale at tt.
     - tune_high at ss_cold
   * - 7
     - At ff_hot the converter NMOS still conducts at VTUNE = 0.2 V.
     - medium
     - The degeneration resistor returns to a tap near 0.15 V of the converter's own divider.
     - tune_low at ff_hot
   * - 8
     - A release preset of b = +0.15 w0 is beyond the PI loop's proportional reach. The envelope overshoots and clips, and READY can come before settling.
     - medium
     - OUTI is clamped at VCM + 200 mV and vagc is preset 50 mV above vagcref, near its settled value at 2 MHz.
     - wake_time, ready_after_settling, osc prints peak_wake_mv
   * - 9
     - A transmission gate at 0.55 V has little overdrive at 1.08 V, ss, -40 C, so a clamp fights the OTA currents and a string tap moves.
     - medium
     - The OTA and regenerative tails are switched off while clamped, so the clamps carry only leakage.
     - release_split (OUTI - OUTQ at release within 200 mV +-10 mV)
   * - 10
     - The attenuator multiplies each pair's offset by 1/alpha, and the detector rectifies about VCM.
     - medium
     - Integrator input pairs of 40 um2 and long NMOS output mirrors to keep the systematic offset small.
     - amplitude_mismatch_min, amplitude_mismatch_max
   * - 11
     - The sequencer counts from PD alone, so a slow VDDA ramp with PD low releases the clamps before the supply is up.
     - low
     - bias_reference raises bias_ok, which resets the sequencer while low and is synchronised before the count.
     - ref (slow ramp with PD low), sequencer_bench
   * - 12
     - The tune bench passes an oscillator that dies away or clips at the ends of the range, because every amplitude row is at 2 MHz.
     - medium
     - The regenerative tails follow the tuning current, so the regeneration reach scales with Gm. The tune bench runs 35 us at each end and reports the settled amplitude.
     - tune_low_amplitude_min/max, tune_high_amplitude_min/max
   * - 13
     - The sequencer is never reset when the supplies rise with PD already low.
     - medium
     - The sequencer is reset asynchronously by PD or by bias_ok low, and bias_ok stays low until the reference runs.
     - sequencer_bench (power-up case), ref (slow ramp)
   * - 14
     - Converter current returned into the VREF string shifts VCM and the amplitude reference with VTUNE.
     - medium
     - The converter returns to its own rppd divider from VREF. VCM and the amplitude reference come from strings that carry no signal current.
     - tune amplitude rows
   * - 15
     - READY can rise before the amplitude has settled, and no row checks it.
     - medium
     - A row holds READY after the wake time.
     - ready_after_settling
   * - 16
     - Power-down leaks when VDDD is below VDDA, because a VDDD-level high leaves a VDDA PMOS partly on.
     - medium
     - PD and the clamp signal enter VDDA through cross-coupled level shifters on VDDA.
     - powerdown_split_supplies (VDDD at 1.08 V under VDDA at 1.32 V)

Budget checks that held
-----------------------

Odd-order current distortion h leaves about h/4 at the outputs, so 2.5% HD3 gives about 0.7% THD. Even order leaves about 0.75 h2. With equal regeneration on both nodes the I/Q phase error is (phi1 - phi2)/2 + dG/(2 w C), and coupling between OUTI and OUTQ adds Cc/C. The capacitor array of 32 units of 250 fF fits in about 115 um square with dummies.

Review of the first circuit
---------------------------

The first circuit was read with its sign-off figures and the waveforms of the 2 MHz wake and of both ends of the tuning range. The cases were worked by hand and checked against the netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The regeneration does not grow with the loss. From 2 MHz to VTUNE = 0.9 V the loss rises from about 10% to 21% of Gm, while the strongly inverted steering pair splits less per volt as its tail grows, so the regeneration per volt of vagc rises only 1.35 times. The settled vagc must move by about 115 mV, the oscillation dies within 2 us of release at 0.9 V, and a VTUNE step from 0.2 V to 0.9 V stops it.
     - high
     - Steering pair in weak inversion, so the regeneration per volt scales with the loss and the settled vagc hardly moves with VTUNE. PI zero placed again for both ends.
     - tune_high, the end amplitude rows, the VTUNE step rows, AGC overshoot at both ends
   * - 18
     - Neither end of the tuning current is bounded over corners, and the integrator stack does not fit at full scale (VDS margin -140 mV at tt). The constant-gm pedestal gives f_low in proportion to 1/(RC), so f_low reaches 1.10 MHz at ff_hot.
     - high
     - Pedestal cut, full-scale current bounded, integrator devices widened for the bound.
     - tune_low and tune_high at every corner, integrator VDS-margin rows at every corner
   * - 19
     - A 10% step of VREF moves VCM, which feeds the reference arms of every OTA within about 0.1 us, so the state is displaced from its new centre and the envelope jumps by up to 78 mV for a 21 mV step of the reference. The overshoot row then measures this kick, not the loop.
     - medium
     - Filtered and buffered VCM for the reference arms, and a peak-to-peak detector that does not see the centre.
     - agc_stability, AGC overshoot rows at VTUNE = 0.2 V and 0.9 V
   * - 20
     - The VDDA side has no supply-valid condition. With VDDA at 1.32 V and VDDD at 0 V both latch nodes of each level shifter rise with VDDA, so the macro is neither powered down nor clamped and draws tens of microamperes. With a slow VDDA ramp bias_ok rises near 0.6 V, before the OTAs can run.
     - high
     - A VDDD-absent detector on VDDA forces power-down and clamp, and bias_ok also requires VDDA above about 1.0 V.
     - pd case with VDDD at 0 V, macro power-up bench
   * - 21
     - The attenuator nets set alpha through about 0.8 pF of gate and wire capacitance, so each 10 fF more lowers the frequency by about 0.36%, and coupling from an output into the other node's attenuator adds phase error (25 fF gives about 1 degree).
     - medium
     - The attenuator nets are drawn short, shielded by VSSA and away from OUTI and OUTQ, and R2 is set from the extracted capacitance.
     - phase_error and the tune rows on the extracted integrators

Status of findings 17 to 21
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the sign-off run of this revision (extracted integrators in every macro bench, every other block from its schematic, tt, ss_cold and ff_hot).

Finding 17 is removed. The steering pair runs in weak inversion, thick-oxide mirrors copy the tuning current into the regenerative tails, and a resistor under the reference side of the steering pair takes up the extra regeneration at full scale, so the settled steering difference is 17.0, 17.3 and 17.9 mV at VTUNE = 0.2, 0.5 and 0.9 V at tt (copies of the agc bench, in the design notes). The settled peaks at VTUNE = 0.9 V are 185.9 to 192.6 mV, tune_high is 4.43 MHz at worst (ss_cold), and the lowest cycle peak after a full-range VTUNE step up is 132.4 mV at worst (ff_hot) against 100 mV.

Finding 18 is removed. The pedestal is one twentieth of the constant-gm reference, and the full-scale current is bounded by VREF across an rppd resistor. tune_low is 0.857 MHz at worst (ff_hot), the current at VTUNE = 1.2 V is at most 1.045 times that at 0.9 V, and the integrator VDS margin at full scale is at least 69.0 mV at the three corners and 75.5 mV at ff, 85 C and 1.08 V. With ss devices and the resistors at their low end the margin is 37.7 mV (crossings record), which stays listed.

Finding 19 is removed. The reference arms are fed from a filtered and buffered centre, and the detector holds crest and trough against their own replicas, so it does not see the centre (centre gain 0.038 at worst). The AGC overshoot after a 10% VREF step is at most 6.5% at VTUNE = 0.5 V, 5.6% at 0.2 V and 6.4% at 0.9 V, each at ss_cold.

Finding 20 is removed. A VDDD-absent detector on VDDA forces both latch nodes of every level shifter, the analog clamp is the OR of the sequencer's clamp and the power-down, and bias_ok requires VDDA above VREF, with a trip at 1.014 to 1.019 V. With VDDD absent the macro draws 175.9 nA at ff_hot, and the power-up bench gives READY 9.2 us or more after settling, with the wake complete before the end of the second ramp in both orders. The first supply condition tripped at 0.848 to 1.136 V at the crossings of the resistor corner against the devices. Its replacement, reviewed below as findings 27 to 30, needs VREF valid before the macro wakes.

Finding 21 is removed in the drawn cell. The attenuator nets run short on their own channels with grounded shields, the extracted coupling from an output into the other node's attenuator is 0.34 and 0.84 fF, and R2 stays at 250 um of rhigh, within about 7% of the extracted capacitance ratio. The phase error on the extracted integrators is -0.70 to -0.84 degrees, and the 2 MHz frequency stays within 1.984 to 2.005 MHz.

The smaller faults of the same review are mended. No ideal resistor remains in any cell. A frequency counts only cycles above 100 mV peak. The integrator block bench takes its tail currents from the converter. The AGC bias mirrors use equal unit devices. VREF before VDDA leaves VDDA at 1.27 mV at most and draws 0.052 uA at most from VREF. The string taps rest at VSSA in power-down. The README gives the measured power-down current. The bench clock still stops 6 us after READY is due, and whether CLK may stop after READY is left to the datasheet, which is not written yet.

Review of the changes for the whole tuning range
------------------------------------------------

The changes in the architecture reference were read before they were built, by hand arithmetic at the worst corners, with the circuits of the first circuit at hand. No simulation was run for this review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A bound on the tuning current taken as a fixed multiple of the constant-gm reference spreads like the pedestal. 1.25 times the typical full scale gives about 4.56 MHz at tt but about 3.8 MHz at ss_cold, and holding 4.1 MHz at ss_cold would put about 46 uA of tuning current through the stack at ff_hot, where a mirror sized for ss_cold leaves saturation over the lower 180 mV of the swing.
     - high
     - The bound is set by VREF across an rppd resistor, which spreads by about 10%, and is chosen from tune_high at ss_cold. Headroom is checked at ss_cold, ff_hot and the crossing of ff, 85 C and 1.08 V.
     - tune_high at ss_cold, integrator VDS-margin rows fed from the converter at VTUNE = 0.9 V
   * - 23
     - An RC filter in the feed of the reference arms carries their DC current. The arms draw 107 nA each from vatt to VCM, so a 500 kOhm filter shifts the centre by 42 to 70 mV, which costs most of the PMOS mirror's margin at 1.08 V and walks away at release. A filter on the converter tap drops volts.
     - high
     - The filter carries no DC current and drives the arms through a unity-gain follower. The converter tap is not filtered.
     - agc bench, tune rows, integrator VDS-margin rows at the real centre
   * - 24
     - Followers on VCM, used to remove the centre's lag from the detector, have no headroom at ss_cold. A PMOS follower at 0.55 V needs its source at 1.05 to 1.08 V, and at 0.605 V after the VREF step it pins, so the loop first aims about 35 mV low.
     - medium
     - The detector holds crest and trough against their own replicas and takes their difference, so it does not see the centre and needs no follower on VCM.
     - agc_stability at ss_cold, detector rows
   * - 25
     - The detector pole, I_bleed/(2 pi C_hold n UT), is fixed near 240 to 320 kHz, while the loop crossover grows with the regeneration to 300 to 350 kHz at the ff_hot bound, so the phase margin falls to about 40 degrees at the top of the range.
     - medium
     - Crossover placed for the top of the range at ff_hot, with the detector and ripple poles at least three times above it. Droop and wake checked at the bottom of the range.
     - AGC overshoot rows at VTUNE = 0.9 V and 0.2 V at every corner
   * - 26
     - With VREF at 1.0 V and VDDA and VDDD at 0 V, the string top switches are fully on because their gates sit on a VDDA node at 0 V, so the taps forward-bias p+ junctions in VDDA wells (clamp and preset switches, the converter divider's switch). A PMOS from VDDA can pull only one latch node of a level shifter, so the other is set by leakage.
     - medium
     - Switch gates pulled to VREF through rhigh and pulled down only while awake, wells on VREF, and both latch nodes forced while VDDD is absent.
     - macro power-up bench with VREF present before VDDA and VDDD

Review of the supply sense against VREF
---------------------------------------

The first form of the VREF comparison (no hysteresis, both dividers open at the bottom in power-down) was read before the macro runs, by hand arithmetic on the netlists. No simulation was run for this review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The trip follows VREF one for one. The 10% step of VREF in the agc bench puts it at about 1.11 to 1.13 V, above 1.08 V at ss_cold, so bias_ok falls, the sequencer resets and the clamps close on the running oscillator.
     - high
     - Hysteresis. Once VDDA is good the VREF tap falls from 0.7 to 0.625 of VREF, so the flag clears only below about 0.9 VREF.
     - agc_stability, agc_stability_low and agc_stability_high at ss_cold, bias_ok_release
   * - 28
     - With VREF absent, or rising below VDDA (a reference made on VDDA), the sense never reads the supply as low, and bias_ok rises near 0.6 V as in finding 20.
     - high
     - Not removed. VREF is a reference input that must be valid before PD is released, and before VDDA reaches 0.6 V while PD is low. The README's pin table states this condition.
     - not covered by a bench, every bench holds VREF at 1.0 V from the start
   * - 29
     - In power-down the common-source stage's sink stands alone across VDDA, about 10 nA at ff_hot. The pd run found a larger path as well: the VDDA divider's tap rests at VDDA and leaks about 60 nA through the input device's gate.
     - low
     - The VDDA divider opens at the top, so the tap rests at VSSA. Holding the comparator output high instead, as suggested, drew 23 uA backwards through the mirror and was dropped, so the sink's 10 nA remains.
     - powerdown_current, powerdown_split_supplies and powerdown_vddd_absent at ff_hot
   * - 30
     - With no hysteresis and a gain near 10^4, a slow ramp with 1 mV of ripple makes bias_ok chatter for about 15 us at the trip.
     - low
     - The hysteresis of finding 27, about 110 mV.
     - bias_ok_release

Review of the built macro
-------------------------

The macro as signed off at tt, ss_cold and ff_hot was read by one reviewer who worked by hand arithmetic, and its
findings were checked by simulation with the project's own benches at ss, 85 C, 1.08 V (res and cap wcs) and at
ff, -40 C, 1.32 V (bcs). Those two corners are now locked as ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The corners paired slow with cold and fast with hot, where process and temperature cancel in Gm per current. At ss_hot the top of the range gave 3.17 MHz, the settled peaks 161 to 176 mV, and READY came 1.7 us before the amplitude settled at 2 MHz, because the full-scale bound was flat with temperature (11.2 uA) while the Gm it buys falls about 0.8 times from 27 C to 85 C.
     - high
     - The bound now rises 1.25 times from -40 C to 85 C. Steeper bounds broke the headroom at ff, 85 C and 1.08 V, so the top of the range at ss_hot remains short of 4.0 MHz (Design notes, Full-scale bound against temperature).
     - every row at the five locked corners; tune_high and integrator_vds_margin at ss_hot are listed in signoff/pending
   * - 32
     - THD rested on a 22:20 skew of the NMOS output mirror, which random mismatch undid (1.09% in one ss_cold sample), and OUTQ gave 1.02% at ff_cold.
     - high
     - The skew is gone. The main even-order term was the tail current modulated by the moving common source through the tail's gate-drain capacitance and the 1:5 mirror. A 150 fF capacitor from the driven side's diode into the mirror gate cancels it, and an NMOS mirror of 160/1 brings its diode nearer the output centre.
     - thd_mismatch (ten ss_cold samples), thd_i and thd_q at ff_cold
   * - 33
     - At ss_cold and VTUNE = 0.2 V the tuning current stayed near zero until 7 us after PD, against a release at 4.4 us, because the 0.1 uA pedestal slewed the gate line of 17 mirror units.
     - medium
     - Two diode units at twice the current, and a wake kick on the gate line that a copy of the mirror ends at about two thirds of a pedestal unit. The current is within 0.01% of final at release at every corner.
     - tuning_current_at_release, tune_low_wake_time, tune_high_wake_time, wake_low rows over ten ss_cold samples
   * - 34
     - The headroom bench held the OTA gates at an ideal level, while the four attenuator arms make the vatt tap sag by 14 to 17 mV.
     - medium
     - The bench drives the gates from a divider of the string's own resistors loaded by four arms like the cell's, with the outputs held 230 mV beyond the lowest and highest centre that the osc bench measured.
     - integrator_vds_margin, integrator_vds_margin_low_supply, make crossings
   * - 35
     - The model held 3% only near its fit point, and read 4.5 to 11% low at VTUNE = 0.2 V, because its linear range followed a power law of Gm and its transistor reference was taken before the AGC had settled.
     - medium
     - The linear range is fitted at six knots of VTUNE, and the bench compares the model with settled 36 us wakes at 0.2 V, near 2 MHz and at 0.9 V.
     - model_frequency, model_frequency_low, model_frequency_high
   * - 36
     - A step of VDDA from 1.2 to 1.3 V at 2 MHz raised the amplitude 5.3% and the frequency 4.4%, and neither figure was stated.
     - medium
     - The balance of the AGC error amplifier rested on copies of thin-oxide NMOS mirrors at a few nanoamperes, which change their current by 11 to 60% for 0.3 V of drain voltage, and the drains of its pairs follow VDDA. Every NMOS that carries the error current is now thick oxide, with a long PMOS load. The supply bench steps VDDA by 100 mV once the amplitude has settled, and prints the pushing and the amplitude change.
     - supply_amplitude, datasheet
   * - 37
     - The centres of OUTI and OUTQ differed by up to 48 mV, while the datasheet gave one VCM.
     - low
     - The osc bench prints the centre of each output, and the datasheet states both at every corner. The skew that caused most of the offset is gone.
     - datasheet, from the osc bench

Review of the changes for the five corners
------------------------------------------

The new bound and wake kick of the tune converter, the integrator OTA without skew and with its neutralising
capacitors, the level shifter of bias_ok and the proposed changes to the amplitude control were read by one
reviewer before the macro was signed off with them. The reviewer read the netlists and ran a few block decks of
seconds each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - ss_hot at VTUNE = 0.9 V. The bound rises 1.25 times from ss_cold (8.42 uA) to ss_hot (10.54 uA), while the full-scale Gm falls to 0.81 times (183 to 148 uS), so the top of the range is near 3.4 MHz, and the tail is 34 mV above its saturation voltage against the 50 mV row. 4 MHz needs about 1.45 times the current. A run with 12 instead of 16 integrating capacitor units gave 4.27 MHz at ss_hot but 1.10 MHz at the bottom of the range at ff_hot, so no capacitance serves both ends with the present pedestal.
     - high
     - Not removed. It needs more Gm per current at the top of the range without a deeper stack (a pair of higher W/L with a smaller attenuation, a wider tail), and a pedestal that rises less toward ff_hot.
     - tune_high and integrator_vds_margin at ss_hot, listed in signoff/pending
   * - 39
     - ss_cold at 2 MHz, extracted: THD of OUTI 0.91% nominal, with output centres 560 and 534 mV. The even-order term of equal sign in both OTAs remains, because the thick-oxide mirror diode does not sit at the output centre. The drawn cell also couples OUTQ into itune_i by 1.5 fF in OTA1 only.
     - medium
     - Not removed in this revision. A cascode or level-shifted diode that holds the mirror's drain at the output centre, and an itune_i route away from OUTQ.
     - thd_mismatch over ten ss_cold samples
   * - 40
     - The proposed AGC change (doubled error-amplifier tails, halved zero resistor) at ss_hot and VTUNE = 0.2 V: the envelope dips to 169 mV after release and was still rising at the end of the run, so the wake grew from 19 to 23 us and READY came 4 us before settling.
     - medium
     - The dip must be removed rather than its recovery sped up, for example by a preset of the AGC integrator that follows the corner, and the zero kept at a third of the crossover or below at the bottom of the range.
     - ready_after_settling_low, tune_low_wake_time and tune_low_settled at ss_hot
   * - 41
     - The settled amplitude was taken as the mean of the last window with no check of its slope, so a rising envelope passed. The old design at ss_hot and 0.2 V printed a wake of 9.5 us and READY 9.7 us after settling while the envelope still rose 1.6 mV/us at 34 us.
     - medium
     - The osc and tune benches print the drift of the mean cycle peak over the last 5 us against the 5 us before, and rows hold it within 1%.
     - amplitude_settled, tune_low_settled, tune_high_settled
   * - 42
     - README and datasheet: the agc bench's overshoot at VTUNE = 0.5 V was called "near 2 MHz", the power-down current omitted "on VDDA", and 1 to 4 MHz omitted the slow 1.08 V shortfall.
     - low
     - Documents corrected.
     - README, datasheet
