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
