Architecture
============

westwind-iq is the quadrature transconductance-amplifier-capacitor loop of Rodriguez-Vazquez et al., "On the Design of Voltage-Controlled Sinusoidal Oscillators Using OTA's" (Section III-A), with its amplitude held by automatic gain control and no limiter (Section IV-B). Two OTA-C integrators, one inverting, form a lossless loop with w0 = Gm/C. A steerable regenerative OTA on each integrator node cancels the loss of that node, and crest and trough detectors, each against its own replica, drive a PI integrator that steers both regenerative OTAs until the damping returns to zero. The block diagram and ports are in the README.

The figures below come from the benches named beside them in the sign-off run, at tt unless a corner is given, with the extracted integrators in every macro bench and every other block from its schematic. Figures from copies of a bench say so.

Regeneration across the range
-----------------------------

The loss that the regeneration must cancel is mostly the output conductance of the integrator OTA, seen at each node together with the attenuator's resistive arm and the regenerative OTA's own output conductance. It grows with the tuning current about as itune^0.6, from 1.4 uS at the bottom of the range to 23.7 uS at the top (see the table under Tuning current).

Each regenerative OTA takes a tail equal to the tuning current (iregen) from the converter. Thick-oxide mirrors at the current density of the integrators' tail diode copy it into the steering pair, because thin-oxide mirrors in weak inversion copied the low end up to 1.8 times high through the drain voltage of their copies. The steering pair (vagc against vagcref_rc) runs in weak inversion at every tuning current, so its split is tanh(dV/2nUT) whatever the tail, and it divides the tail between a regenerating pair and a damping pair with crossed drains. The regeneration per volt of vagc then scales with the tail, and so about with the loss. The running oscillator needs a little more regeneration at full scale than the AC loss predicts, and a 2.9 kOhm resistor under the reference side of the steering pair, whose drop grows with that side's share of the tail, takes this up.

The settled steering difference vagc - vagcref_rc is 17.0 mV at VTUNE = 0.2 V, 17.3 mV near 2 MHz and 17.9 mV at 0.9 V (copies of the agc bench). The wake preset sits at 21.6 mV, because at ss_hot the balance is 25 mV at VTUNE = 0.2 V and 28.5 mV near 2 MHz, against 14 to 20 mV at the other corners. Because the balance hardly moves, a 100 ns step of VTUNE across the whole range leaves the loop nearly at its new balance, and the lowest cycle peak after the step up is 160 mV at tt (vtune_step bench).

AGC loop
--------

The error amplifier takes the trough pair (thick-oxide NMOS, 20 nA tail) and the folded crest pair (PMOS, 20 nA tail) into one long PMOS load, and drives a PI network of 375 kOhm (xrz) and 15 pF (xcagc) that returns to vagcref. Every NMOS device that carries the error current is thick oxide, because a thin-oxide NMOS at a few nanoamperes changes its current by 11 to 60% for 0.3 V of drain voltage, and the pairs' drains stand at ex and vagc, whose difference follows VDDA. The balance of vagc therefore follows the detectors alone, and a 100 mV step of VDDA moves the settled amplitude by less than 0.2% at every corner. The capacitor returns to vagcref, and the steering reference passes an equal rhigh into an equal gate load (vagcref_rc), so a step of VREF moves vagc with its reference and changes only the amplitude reference. The PI zero sits near 28 kHz. The last percent of a wake settles with a time constant of the capacitor over the error transconductance times the rise of the settled vagc per volt of amplitude, which the compression of the regenerative pairs sets.

Centre and detector
-------------------

A step of VREF moves VCM, and so the centre of the oscillation, by 0.55 times the step. The reference arms of the integrators are therefore fed from a filtered and buffered centre (vcmf). VCM passes an rhigh RC filter of 5 us that carries no DC current, and a unity-gain follower with a long-channel NMOS input pair drives the reference arms from it. While the clamps are closed, a switch shorts the filter and another joins vcmf to the string tap, so the wake sees the centre at once and OUTQ, clamped to vcmf, reaches it before release.

The detector holds the crest and the trough of both outputs, with NMOS followers for the crest and PMOS followers in their own wells for the trough, each against its own replica on a VREF tap. Ten detector units stand against a replica of 2.5 units, the ratio at which the conduction offset of a 200 mV sine changes least from -40 to 85 C. The conduction offset and the droop between peaks then read 35 to 40 mV low on each hold, nearly the same at every corner and from 1 to 4 MHz, so the crest replica sits on a tap 0.8 unit (40 mV) below VCM + 200 mV and the trough replica 0.54 unit (27 mV) above VCM - 200 mV. The detector bench reads within -0.8% and +3.2% at every corner from 1 to 4 MHz. The error amplifier adds the two differences, so its balance is the peak-to-peak amplitude, and a shift of the centre cancels to the mismatch of the two pairs' weights (centre gain 0.040 at tt on the detector bench). The hold capacitors are bled by a fixed 0.4 uA and by a copy of the regenerative tail, so the droop between peaks stays near 20 mV over the range. The detector shows 92% of a 10% fall of a 2 MHz amplitude over the second cycle after the fall (detector bench).

Tuning current
--------------

The converter turns VTUNE into the tuning current of each integrator tail (itune_i, itune_q) and an equal current for each regenerative tail (iregen_i, iregen_q). A pedestal of one twentieth of the constant-gm reference keeps the oscillation alive at the bottom of the range, where it gives 0.40 uA at tt. Above it a degenerated NMOS leg adds current in proportion to VTUNE less its threshold.

The full-scale current is bounded without the full spread of the constant-gm reference, whose current is 1.3 to 1.4 times typical at ff_hot. The leg passes through ten thick-oxide limiting units whose replica of two units carries a current set by a follower across an rppd resistor. The follower's input device runs at an eighth of the density of its diode, so the resistor carries a tap of VREF plus a difference of VGS that rises with temperature, and the bound rises about 1.25 times from -40 C to 85 C (8.4 uA at ss_cold, 11.2 uA at tt, 10.5 uA at ss_hot, 14.2 uA at ff_hot, integ bench on the schematic). That slope is what the integrators' headroom at ff, 85 C and 1.08 V allows, and it leaves the top of the range at ss_hot short (Design notes, Top of the range at ss_hot). The current at VTUNE = 1.2 V is at most 1.15 times that at 0.9 V at every corner.

At wake the gate line of the output mirrors would slew from VDDA at the pedestal's current, so a copy unit of the mirror is compared with about two thirds of a pedestal unit, and while it carries less a kick of about twice ib_tune pulls the line down. The tuning current is within 0.01% of final when the clamps open, 4.4 us after PD falls, at every corner (tuneconv bench).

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

The VDDA domain must be safe with VDDD absent. A small detector on VDDA, high while VDDD is absent, forces both latch nodes of each level shifter, with a PMOS pull-up on one and an NMOS pull-down on the other, into the power-down and clamped states. bias_ok also requires VDDA above VREF. Two equal rhigh dividers put 0.7 VDDA and 0.7 VREF on a weak-inversion comparator, so the trip follows only the divider ratio and VREF, and it rises at 1.014 to 1.019 V over the corners and the crossings of the resistor corner against the devices (ref bench). Once VDDA is good, the VREF tap is lowered to 0.625 VREF, so the flag clears only below about 0.9 V and a 10% step of VREF at 1.08 V does not reset the sequencer. VREF must therefore be valid before PD is released, and before VDDA reaches 0.6 V while PD is low. The VDDA divider opens at the top in power-down and the VREF divider at the bottom, so neither carries its divider current and no device joins VREF to VDDA.

The clamp that reaches the analog blocks is the OR of the sequencer's clamp and pd_a, so the macro is clamped whenever it is powered down, including at the operating point, where the sequencer's outputs still stand low.

VREF present before VDDA must not reach VDDA. The string top switches, and the converter divider's switch, have their wells on VREF, and their gates are pulled to VREF through rhigh and pulled down by an NMOS on pdb_a only while awake, so they are off whenever VDDA is absent. The strings' bottom ends stay on VSSA in power-down, so every tap rests at ground and no tap floats.

Sequencer flow
--------------

The wake sequencer (rtl/wake_sequencer.sv) is placed and routed by the stock OpenROAD flow of the ihp-sg13g2 platform, driven by flow/run.sh with its own config.mk and constraint.sdc. The flow bench runs the script once, with no corners, and ``make flow`` runs it into build/flow. Nothing is written under FLOW_HOME, because every result, log and report of the flow goes under WORK_HOME in the output folder.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - SystemVerilog source
   * - CORNERS
     - slow fast
     - repair at sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C together
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - the flow has no derate, and the timing after it does
   * - DIE_AREA, CORE_AREA
     - 96 by 96 um, core 60.5 by 56.7 um
     - the platform's core ring takes 16.5 um on each side, and its TopMetal1 straps need a core wider than about 55 um
   * - PLACE_DENSITY
     - 0.5
     -
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 holds on the clock tree too
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - repair after the tree runs with the constraints read again and the clock propagated
   * - MAKE_TRACKS
     - pitch 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the pin grid of the cells
   * - FASTROUTE_TCL
     - layer adjustment 0.3
     -
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells
   * - NUM_CORES
     - 2
     -

The constraints define clk at 100 ns with 0.2 ns of setup and 0.05 ns of hold uncertainty. Every input is driven by sg13g2_buf_2, and each output carries 10 fF, which covers the level shifter's input of a few fF and its wire. pd and bias_ok are asynchronous, so they have no hold check and only a 5 ns bound from the port to the synchroniser flip-flops, which they reset or feed. clamp and ready have an output delay of 20 ns, a fifth of the period.

After the flow, the routed design is timed again by OpenROAD in batch, once at each corner with only that corner's Liberty loaded. Each session reads the SPEF that the flow extracts with OpenRCX, the committed constraints with the clock propagated, and derates of 0.95 early and 1.05 late on cells and nets. It stops if the constraints leave an endpoint unchecked or a net without parasitics. The slack of a corner is the worse of its worst max path (setup, recovery and the bound on the asynchronous inputs) and its worst min path (hold and removal). The violation count adds the detailed router's final DRC count, which must agree with its report, to the nets that the antenna check after routing flags. A missing or unreadable report or log fails the bench.

The synthesised sequencer has 14 flip-flops (sg13g2_dfrbpq_1). The routed block has 52 standard cells, with three clock buffers and two hold buffers, at 32% of the core. The figures below were printed by ``signoff sim signoff/westwind.toml flow`` on this revision, from the routed layout with its extracted parasitics. The run took 70 s of wall time on two cores, 65 s of it in the flow, and ``make flow`` gave the same figures in 58 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Worst max-path slack (bias_ok bound)
     - 4.264 ns
     - 4.698 ns
   * - Worst min-path slack (hold of clamp)
     - 0.384 ns
     - 0.132 ns
   * - Slack row (sequencer_slack_slow, sequencer_slack_fast)
     - 0.384 ns
     - 0.132 ns
   * - Routing and antenna violations (sequencer_routed)
     - 0
     -

Every register and output path has more than 78 ns of setup slack, so the 5 ns bound on the asynchronous inputs sets the worst max path. The least margin is the hold of the clamp register's own feedback at the fast corner. The flow's LVS, which fails as installed, and a DRC deck on the merged GDS are not run.

Drawn core
----------

The integrators cell is drawn by layout/integrators.py, a KLayout script that places the kit's PCells one at a time. Each OTA is a stack of rows: the tail with its bias diode, the input pair as a common-centroid ABBA quad, the NMOS output mirror in quarters of 10 fingers on two rows (n3 n4 n4 n3 over n4 n3 n3 n4), and the PMOS loads and mirrors in the order P3 P4 P1 P2 P2 P1 P4 P3, with xp1 and xp2 split in halves so that all four share one centroid. The tail's neutralizing capacitor (cap_cmim, 10 by 10 um) is placed right of the input pair of its own OTA, at the same place in both. Its top plate is tapped from the driven diode's track of the pair row and its bottom plate from the tail's gate track, and no OUTI or OUTQ track passes under it. The 32 integrating units and their dummies form one cap_cmim array of 10 by 6 units with a ring of dummies, the I and Q columns arranged IIQQQQII and joined by TM1 sheets, with grounded TM1 shield lines at every boundary between I and Q. The four attenuator arms (signal and reference, I and Q) are built alike, with rhigh resistors of straight 50 um segments and capacitors at a pitch of 15 um, and their nets run short on their own metal channels away from OUTI and OUTQ.

The extracted coupling from OUTI to OUTQ is 3.0 fF, from OUTQ to the I attenuator node 0.38 fF and from OUTI to the Q node 0.84 fF. The wiring adds 55 to 62 fF to each attenuator node, about 4% of the capacitive arm to ground, so R2 (250 um of rhigh) gives R1 C1 within about 7% of R2 C2 with the gate loads counted. The mismatch sets only a pole and zero near 150 kHz, far below the oscillation. Every macro bench simulates the extracted cell, with the fingers of each transistor merged into one device, and the estimated wire loads of the nets that leave the cell follow its ports on the left edge.

The sizes of regenerative_pair, tune_converter and bias_reference are frozen at this revision for their layout.
Only the integrators cell is drawn so far, and the other blocks are simulated from their schematics with junction
areas and estimated wire loads.

Sequencer
---------

wake_sequencer runs on the 10 MHz CLK in the VDDD domain. PD, or bias_ok low, resets it asynchronously, and a two-stage synchroniser releases the reset on CLK. A second two-stage synchroniser brings in bias_ok, which reaches the VDDD domain through its own level shifter, run from VDDD with its supplies swapped, whose supply-absent state holds it low while VDDA is missing. The sequencer holds clamp high until bias_ok has been high for 40 cycles behind the synchroniser, then drops it, and asserts READY 150 cycles later. The clamp that reaches the analog blocks is the OR of this output and the power-down (see Supplies). In the macro benches the sequencer runs in Icarus through d_cosim.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - CLK, 10 MHz
   * - pd
     - input
     - PD, asynchronous reset while high
   * - bias_ok
     - input
     - reference running and VDDA above its trip, asynchronous reset while low
   * - clamp
     - output
     - holds the oscillator nodes and the vagc preset while high
   * - ready
     - output
     - READY

Testbench
~~~~~~~~~

The seq bench runs tb/wake_sequencer_tb.sv in Icarus. It drives the sequencer from a behavioural model of the analog side (tb/wake_analog_model.sv) and checks clamp and READY against that model. A second instance with counts of 3 and 5 runs beside it and is checked edge by edge only.

The model has three parts:

- The supply sense sets its flag when VDDA rises past the upper trip and clears it when VDDA sinks below the lower trip.
- The bias reference raises bias_ok one start-up delay after PD is low, VDDD is present and the supply flag is set, whichever comes last. bias_ok falls at once when any of the three is lost. On a slow ramp the reference already runs when VDDA reaches the trip, so the model raises bias_ok one start-up delay later than the ref bench does.
- The oscillator envelope is held at its clamp level while the analog clamp (the sequencer's clamp or PD) is high. It counts as settled, within 10% of its final amplitude, one settling time after the clamp falls, and is lost whenever the clamp rises again.

While VDDD is absent the sequencer's inputs are unknown, and its outputs are not checked.

The checks are:

- READY is never high while the modelled envelope has not settled.
- In every whole wake, READY rises and the envelope settles within 30 us of the last condition for the wake (PD falling, the supply trip, or VDDD switched on).
- clamp is high by the second clock edge after PD rises or bias_ok falls, and stays high while either lasts.
- clamp falls only after bias_ok has been high for 42 clock edges, two for the synchroniser and 40 for the count.
- clamp and READY follow the counts exactly, edge by edge from the rise of bias_ok, and change only on a clock edge or at the asynchronous reset.
- No output is unknown after the first reset while VDDD is present.

Every failed check adds one to the printed failures (row sequencer_bench), and every unknown output sampled in the middle of a cycle adds one to x_outputs (row sequencer_reset).

The cases are a power-up with VDDD present and VDDA ramped over 100 us with PD low, and one with VDDA first and VDDD switched on later. Normal wakes run with each pairing of the fast and slow start-up and settling. PD pulses of 10 us, 300 ns and 40 ns (between two edges and across one) come during the clamp count, during the READY count and after READY. VDDA sags to 0.95 V, between the trips at every corner, which must change nothing, and dips to 0.85 V, below the lower trip at every corner, for 1 us and for 30 ns. One case drops PD and VDDA together. The fast and slow settling follow each other in both orders, and a slow settling cut short by PD is followed by a fast one, so a settling left over from an earlier release cannot mark the envelope settled.

The delays and trips were typed into the testbench as parameters from a sign-off run made before the attenuators' bias tap moved half a unit up the VREF string. The run that the README lists gives the same trips and start-up times, and settling times within 25 ns of these.

.. list-table::
   :header-rows: 1

   * - Model value
     - Used
     - Figure
     - Run
   * - start-up, fast
     - 46.1 ns
     - ref.t_bias_ok_us, bias_ok after PD release
     - ref bench, ff_hot, schematic
   * - start-up, slow
     - 333.2 ns
     - ref.t_start_us (reference_startup)
     - ref bench, ss_cold, schematic
   * - settling, fast
     - 1.104 us
     - powerup.t_wake_vddd_first_us less t_release_vddd_first_us
     - powerup bench, ss_cold, VDDD first, extracted integrators
   * - settling, slow
     - 12.632 us
     - tune.t_wake_low_us (16.886 us from PD) less the clamp release, 4.254 us after PD in the same waveform
     - tune bench, ss_cold, VTUNE = 0.2 V, extracted integrators
   * - upper trip
     - 1.016 V
     - ref.ok_vdda_v (bias_ok_supply)
     - ref bench, tt, schematic
   * - lower trip
     - 0.905 V
     - ref.ok_fall_vdda_v (bias_ok_release)
     - ref bench, tt, schematic

With the sequencer of this revision the bench prints failures = 0 and x_outputs = 0 (``signoff sim signoff/westwind.toml seq``, about 1 s). These are figures of the Icarus bench and its model. READY comes 19.15 to 19.47 us after the start of each whole wake. The slow envelope settles 16.80 to 17.11 us after it, 2.37 us before READY. This is the least margin of the run, and it is the ready_after_settling_low figure at ss_cold, because the slow settling was taken from that run. The planted fault ready_count compares READY with the READY count alone, so READY rises 110 cycles after the release. On a patched copy the bench then prints failures = 1207, of which 13 are READY ahead of the slow envelope and the rest are edge-by-edge misses.
