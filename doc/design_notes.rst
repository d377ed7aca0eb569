Design notes
============

Each entry is a failure met during design, with its cause and the fix.

Detector hold capacitor charging from ground
--------------------------------------------

The first macro run woke, oscillated for 2 us and died. The trough detector's hold capacitor (4 pF) starts from ground after power-down, and its 0.1 uA bleed needs about 25 us to bring it to the trough level. Until then the detector reads a far larger amplitude than the replica, and the AGC removed all regeneration. A 1 uA precharge source, gated by clamp and by PD, now charges the hold node while the clamps are closed, and the replica capacitor was cut to 0.25 pF so that it settles from ground before release.

Wake overshoot from a slow detector release
-------------------------------------------

With the precharge in place the envelope overshot to about 340 mV and took 10 us to come back. A trough detector follows a falling amplitude only at the bleed slew (25 mV/us at 0.1 uA into 4 pF), so the AGC kept reducing regeneration long after the amplitude had fallen. The bleed was doubled to 0.2 uA (12 mV of droop between troughs), the AGC integrator current was cut to about 45 nA so that the loop crosses near 90 kHz, and the vagc preset was moved from 150 mV to 100 mV above vagcref, and later to 50 mV once the integrator output conductance had been halved.

Integrator output conductance
-----------------------------

The symmetrical OTA with L = 0.5 um output devices has about 9.6 uS of output conductance at 25 uA of tail current, 13% of its Gm. The attenuator makes this worse by 1/alpha, because the output devices carry the full current while the pair sees only a quarter of the swing. The regenerative pair must cover it, so vagc settled about 100 mV above vagcref instead of near it (before the mirrors were lengthened, see below). The loss follows the tail current, and the regenerative tails follow the same tuning current, so the ratio holds across the range.

Systematic offset of the symmetrical OTA
----------------------------------------

With L = 0.5 um NMOS output mirrors the OTA sank 2.2 uA at zero input, because the mirror diode sat at 0.43 V against 0.55 V on the output. That offset moves the other output's mean by 29 mV, which the trough detector reads as amplitude. Longer NMOS mirrors (W = 4 um, L = 2 um) bring the diode near VCM at the 2 MHz current, and the offset to about 0.1 uA at tt.

d_cosim serves one analysis a run
---------------------------------

A second tran in the same ngspice run leaves the d_cosim instance with no inputs or outputs ("mismatched XSPICE/co-simulator input counts: 3/0"), so the sequencer never releases the clamps. reset does not help. The VTUNE search of osc therefore runs each trial in its own ngspice process (westwind.osc, a command bench), and tune and pd put both of their cases into one transient (a VTUNE step at 36 us, a VDDD step at 6 us).

Clock edges and CPU time
------------------------

Every clock edge cost about 40 time points, because the kit buffer on the clock pin switched in a few picoseconds into the bridge and the solver resolved each edge, and XSPICE forces trtol to 1 for the whole circuit. A 3 us stretch of a wake took 62 s with the clock running and 20 s without it. The clock pin now enters the bridge directly, as it would a flip-flop's clock pin, and the same stretch takes 20 s with the clock running. The buffers on PD and bias_ok, which switch once a wake, and those that drive the clamp and READY into the analog side stay. The bench clock still stops 6 us after READY is due (260 cycles, 70 in the search runs), which shows that the sequencer holds its state without it.

alterparam and reset
--------------------

A loop of alterparam and reset on a deck with the kit's PSP models took minutes per step, because every reset parses the model cards again. Block sweeps are written as one netlist with one instance per case.

Oscillation lost at full-scale tuning
-------------------------------------

At VTUNE = 0.9 V the oscillation died at release and did not restart within 25 us. Two causes were found. The regenerative OTA had been sized for 5 uA, so at 22 uA its tails and steering mirrors left saturation and its reach collapsed. The integrator output conductance grows with current faster than Gm does, so the loss that the regeneration must cover rose from 13% to about 30% of Gm. The regenerative devices were widened four times, the integrator tail doubled, and the integrator output mirrors were lengthened to L = 1 um, which halves their output conductance. The longer mirrors also add excess phase that grows with frequency and acts as negative damping near the top of the range. With these changes the macro oscillates at 4.3 MHz at VTUNE = 0.9 V at tt.

Oscillation lost after a step of VREF
-------------------------------------

A 10% step of VREF stopped the oscillation in the agc bench. vagcref is a tap of a VREF string, so it stepped by 75 mV while vagc, held by the AGC capacitor to ground, stayed put. The steering pair then removed nearly all regeneration, and the AGC integrator needed 17 us to follow. The AGC capacitors now return to vagcref, so vagc moves with its reference and the step changes only the amplitude reference, as intended.

Pedestal too high for the bottom of the range
---------------------------------------------

The first tune run gave 1.31 MHz at VTUNE = 0.2 V at tt against the 1.0 MHz limit, with the pedestal at 1.33 uA an output. The pedestal was halved by taking one of twelve diode units instead of one of six.

Failed operating point in one mismatch sample
---------------------------------------------

One ss_cold mismatch sample stopped with "Transient op failed, timestep too small" in power-down, before any stimulus moved. The osc search retries such a run with VTUNE nudged by 0.5 mV, at most twice, which gives the solver another start without changing the figure beyond its resolution.

Tune bench with a step of VTUNE
-------------------------------

The first tune bench woke at VTUNE = 0.2 V and stepped to 0.9 V at 36 us in one run, because d_cosim serves one analysis a run. The step stopped the oscillation at tt and at ff_hot, since the loss jumps with the tail current faster than the AGC integrator (about 5 mV/us on vagc) can follow, and the failed high end hid the low-end figures of the same run. The bench now wakes the macro afresh at each end in its own ngspice run (westwind.osc tune), which is the stimulus the tuning rows name. Recovery from a fast VTUNE step is a separate case that no row covers yet.

Power-down leakage of the widened regenerative OTA
--------------------------------------------------

After the regenerative devices were widened for full-scale current, power-down current at ff_hot rose to 352 nA against the 250 nA limit. The regenerative pair alone drew 260 nA, through its long tail devices (W = 8 um, L = 2 um), which had no series switch and sat under pairs whose drains are pulled to VDDA in power-down. Short switches under both tails, and a narrower integrator tail switch, brought the macro to 125 nA.

Level shifters with VDDD absent
-------------------------------

With VDDA at 1.32 V and VDDD at 0 V both inputs of each level shifter sit at 0 V, so nothing pulls either latch node down and both rise with VDDA. pd_a, pdb_a, clamp_a and clampb_a then all rest low, and the macro draws tens of microamperes (63 uA at ff_hot) with the reference's power-down tie fighting its start-up injector. Each level shifter now carries its own VDDD detector: an inverter on VDDA whose input is the VDDD pin, followed by a second inverter, which pull the latch into the state of a high input (a low through an NMOS, b high through a PMOS) while VDDD is absent. The latch keeps that state when the detector lets go near 0.5 V of VDDD, until the input side is strong enough to set it. The detector pull-up sees only VDDA - VDDD when VDDD is present, 0.24 V with VDDD at 1.08 V under VDDA at 1.32 V, where a short PMOS passes 150 nA at ff_hot. It is 20 um long, which holds that current near 1.2 nA. With VDDD and PD at 0 V the macro draws 128 nA at ff_hot.

A single 20 um PMOS stalled the macro's power-down operating point (gmin stepping failed), and the pd transient then stopped at 0.2 ns with "timestep too small". Two 10 um devices in series give the same current and converge.

Supply condition for bias_ok
----------------------------

On a slow VDDA ramp with PD low, bias_ok rose near 0.6 V, where the reference already runs but the OTAs do not. bias_ok now also needs a supply sense in bias_reference that trips near 1.0 V. Its threshold must stay inside 0.95 to 1.05 V at every corner, while the reference current spreads from 1.27 uA at ss_cold to 2.94 uA at ff_hot. Three forms failed before the one that was kept:

- The drop of the reference current on an rppd resistor from VDDA, against one NMOS threshold. The rising drop and the falling threshold balance only near 0.6 V.
- A sense current limited by a resistor and two diode junctions, compared with a copy of the reference current. The threshold was balanced near 1.0 V, but the sense current grows only linearly with VDDA, so the comparator node moved 0.4 V over 0.5 V of VDDA and the trip was set by the gate that follows it.
- A sink of the reference current under the resistor, with one wide comparator device. The comparator needs only 0.08 V at ff_hot, less than the sink needs to leave triode, so bias_ok pulsed high at 0.6 V when the reference started.

The kept form sinks the reference current under 500 um of rppd and compares the sense node with two stacked weak-inversion NMOS devices (W = 10 um, L = 2 um) against a unit copy of the reference current. Below the trip the sink is in triode and the sense node reads low, so the flag's resting state is low. On the 20 us ramp of the ref bench bias_ok rises at 0.984 V at tt, 1.021 V at ss_cold and 0.997 V at ff_hot. At L = 1 um the same form tilted from 1.033 V at ss_cold to 0.944 V at ff_hot.

Power-up bench run time
-----------------------

The first power-up bench took 11.7 minutes at tt for its two ramp cases. A pulse source sets a breakpoint at each of its edges even while the clock is gated off, and the default step limit of a transient is its print step, so the 200 us of quiet ramps cost as many time points as the wake. The bench clock is now a smooth function of time (a tanh of a sine, edges of about 2 ns), and the step limit is 50 ns, which the error control undercuts while the macro runs. The clock runs in a fixed window of 30 us from 90% of the second ramp, which covers the bias_ok trip and the 190 cycles that the sequencer counts. At about 40 time points a clock cycle, that window is most of the remaining run time.

Bottom of the range at ff_hot
-----------------------------

The pedestal is a copy of the constant-gm current, which is 1.6 times typical at ff_hot, so one twelfth of it gave 1.10 MHz at VTUNE = 0.2 V there. It is now one twentieth, with the integrators' new Gm per current: 0.58 MHz at tt, 0.88 MHz at ff_hot and 0.37 MHz at ss_cold.

Attenuator compensation against the real gate load
--------------------------------------------------

The resistive arm of the attenuators had been sized for about 0.8 pF of gate and wire capacitance on each attenuator node. An AC run of the integrators with the regenerative OTAs on the same nodes showed about 0.3 pF, so alpha was 0.33 at 2 MHz against 0.27 at DC. The gate common mode then differed from the design value, and the attenuator led by 0.8 degree at 2 MHz. R2 was lengthened from 187 um to 250 um, which puts alpha at 0.33 at DC and at the 2 MHz current. R2 must be set again whenever the input devices of either OTA change, and from the extracted capacitance once the cell is drawn.

Integrator stack at the full-scale current
------------------------------------------

The first integrator OTA had a margin of -140 mV at 22 uA of tuning current at tt, in the tail and the NMOS output mirror. Widening the thin-oxide output mirror cannot work, because at L of 1 um or more its threshold is near 0.2 V, so a diode near VCM at the 2 MHz current has 0.3 V of overdrive and leaves saturation at four times that current. The NMOS output mirror is now thick-oxide (sg13_hv_nmos, threshold near 0.6 V), which sits 0.04 to 0.2 V above VCM at the 2 MHz current with little overdrive and has a fifth of the output conductance. The output ratio went from 2 to 3, which cuts the tail current for the same Gm, the pair went to W/L 2.75, and the thick-oxide tail was widened to 240 um, which the tail needed at ff_hot once the vatt tap's source resistance was counted.

Even-order distortion from the tail
-----------------------------------

The single-ended drive moves the pair's common source by half the input, so a tail with finite output resistance modulates the tail current, and with it the pair's Gm, at the signal frequency. With the thin-oxide tail (gm/gds near 20) the OTA's HD2 was 0.7 to 0.9%. The thick-oxide tail brought it to 0.3 to 0.5%.

THD from the systematic offset
------------------------------

With the thick-oxide mirror and xn4 one finger wider than xn3, the output offset was near zero at tt but +9 mV at ss_cold, and THD of OUTI was 1.01% there. A pair input offset times the pair's cubic term makes second harmonic (about 6 h3 times the offset over the amplitude), and h3 is largest at ss_cold. A ratio of 1.07 gave 0.94%, and a ratio of 1.10 (22 fingers against 20) gave 0.70% at ss_cold, 0.48% at tt and 0.58% at ff_hot. The offset is then -11 mV at tt and -19 mV at ff_hot in the integrator bench, where h3 is smaller. The ratio must be chosen again with the final amplitude loop, because the regenerative OTA sees the same offset.

Excess phase of the integrator OTA
----------------------------------

The first OTA lagged 2.6 to 3.3 degrees at 2 MHz, mostly from the PMOS mirror node (L = 1 um, pole near 67 MHz). The diode loads and output mirrors are now L = 0.35 um, which moves that pole near 200 MHz, but the lag is still 1.9 to 2.7 degrees, because the input pair (L = 4 um, for matching and linearity) adds its own delay. The two OTAs are equal, so this lag does not reach the I/Q phase error (-0.24 to -0.27 degrees). It acts as negative damping of about 4% of Gm, which the regeneration no longer has to supply.

Slow start of the bound reference
---------------------------------

The first bound reference started from a 0.06 uA copy of the constant-gm current at ss_cold, which needed about 5 us to pull the PMOS gates down, so the converter passed only the pedestal until 7 us. A start-up that switches itself off once vg rises (xsuk) now starts it within 0.1 us, and the converter settles 0.4 to 0.6 us after PD falls.

Source switches of weak-inversion mirrors
-----------------------------------------

The bound reference's PMOS units run in weak inversion, where a few millivolts of source drop change the current by 10%. With a 0.5 um switch above one unit and a 1 um switch above five, the copy into xgb was 12% high. Each group's switch now scales with its unit count.

Limit replica against the limiting device
-----------------------------------------

At ss_cold the limiting device xml saw 0.2 V of VDS at the bound while its diode replica saw 0.7 V, and the thick-oxide device still gains about 25% per volt there, so the bound was 12% low and still rising between 0.9 V and 1.2 V. The replica's drain is now dropped by a thin-oxide diode (xlc) to about 0.3 V, the return divider is stiffer (14 kOhm of source resistance instead of 28 kOhm) so the tap rises less at the bound, and the leg device xmc is wider so that the leg reaches the limit before 0.9 V at ss_cold. The current at 1.2 V is 1.02 to 1.05 times that at 0.9 V.

Spread of the bound
-------------------

With the bound from VREF over rppd alone, the current at ff_hot and 1.2 V was 1.54 times that at ss_cold and 0.9 V, although the integrators need only 1.19 times more current at ff_hot for the same frequency, since they gain Gm per current when cold. The rest comes from the pedestal, which adds to the bound and spreads like the constant-gm current, and from the limit replica at ss_cold. The follower xga now runs at 16 times the density of xgb, which subtracts n UT ln 16 from the tap, so the bound falls with temperature. The ratio is now 1.42.

Coupling between OUTI and OUTQ in the capacitor array
-----------------------------------------------------

The first drawn array had its columns in the order I Q Q I I Q Q I, each column strapped on TopMetal1, and two TopMetal2 buses across the middle rows. The extracted netlist gave 29 fF between OUTI and OUTQ, above the 25 fF of the phase budget. Each facing pair of TopMetal1 straps, 58 um long and 1.8 um apart, added about 4 fF, and the buses crossing the other node's columns added most of the rest. The columns are now I I Q Q Q Q I I, each run of one node is one TopMetal1 sheet, a grounded TopMetal1 line stands in a widened gap between the I and Q sheets, and the buses run over the dummy rows only. The extracted coupling is 3.0 fF.

Bent rhigh resistors in extraction
----------------------------------

The kit's rhigh PCell with bends was extracted by Magic as one resistor of the wrong width with both ends on one net, so the attenuator resistors are drawn as straight 50 um segments in series, linked on Metal1 at alternate ends. LVS merges the series segments into the schematic's single resistor.

Wide-metal space on Metal5
--------------------------

A trial with the attenuator arms at the integrating array's unit pitch left 0.3 um between 13 um wide source and vssa bottom plates on Metal5, against the 0.6 um of the specification's wide-line rule. The kit's deck, as sign-off runs it, reported nothing, while the project's own rule measurement found eight violations. The arms use a 15 um pitch, and the trial is kept as the layout fault of the integrators configuration.

Run time of the extracted integrators
-------------------------------------

Magic extracts every finger of a transistor as a device of its own, so the drawn integrators came back with 244 transistors against the schematic's 34, and a wake ran 2.3 times slower than on the schematic (193 s against 85 s for the same 6 us). The build merges the fingers of each transistor (same model, length, gate, bulk and diffusion nets) into one device with their widths, junction areas and finger count added, and the macro benches simulate that netlist with every extracted capacitor kept (120 s for the 6 us). The drawn cell's own configuration simulates Magic's netlist as it is.

PMOS fingers wider than 16 um
-----------------------------

A regenerative load drawn as one PMOS finger of 32 um carried a tenth of the current of two fingers of 16 um at the same bias, and the regeneration collapsed. The kit's PSP card gives a PMOS finger above about 16 um far too little current (NMOS fingers are not affected). Every device of the regenerative pair and of the amplitude control is now drawn with fingers of 10 um or less.

Balance of vagc from AC runs against the running oscillator
-----------------------------------------------------------

AC runs of the integrators and the regenerative OTA at OUTI, with OUTQ held, predicted a settled vagc within about 12% over the tuning range. The running macro at tt settled at about 20 mV above vagcref at VTUNE = 0.2 V, 14 mV near 2 MHz and 22 mV at 0.9 V. The AC run misses the damping from the integrators' excess phase in the loop and the compression of the regenerative pairs at 54 mV of input swing. The balance is now found from short transients of three oscillators released from the clamp with vagc forced at three levels, where the growth rate of the envelope crosses zero. Each such run takes under a minute.

AGC error currents of a few nanoamperes
---------------------------------------

With the steering pair in weak inversion the regeneration per volt of vagc near balance is four to eight times higher than before (about 600 uS/V at 2 MHz and 1300 uS/V at full scale, tt). For the same crossover the error amplifier works from tails of 6 to 10 nA and a 500 kOhm zero resistor. At these currents the unit mirrors copy with 30 to 60% error, because a diode sits at 0.13 V while its copies see 0.5 to 0.9 V of drain voltage. The weights of the crest and trough pairs were therefore set on the detector bench from the centre gain (0.03 or less at every corner), not from the unit counts alone.

Offset of the centre follower
-----------------------------

The first vcmf follower had an offset of 29 mV. The reference arms of the integrators deliver about 0.15 uA from vatt into vcmf, and a PMOS source meant to supply the arms added 0.2 uA in the same direction, so the follower carried 0.35 uA of imbalance. Three NMOS units of 50 nA now take most of the arms' current, and the offset is 0.4 to 5 mV over the corners.

Wake overshoot with a slow AGC
------------------------------

With the vagc preset at 27 mV above vagcref the 2 MHz wake overshot to 320 mV and needed 35 us to settle. The error amplifier saturates near 20 nA and slews the 30 pF integrating capacitor at only 0.7 mV/us, so a preset 12 mV above the balance takes most of the run to remove. The preset was moved to 16 mV, between the balances at the ends and the middle of the range, and the capacitor was cut to 15 pF (zero near 21 kHz).

Regeneration lost at a step of VREF
-----------------------------------

After a 10% step of VREF the envelope first fell to 146 mV at 2 MHz and to 84 mV at VTUNE = 0.9 V. vagcref and the integrating capacitor step at once, but vagc follows only through the 500 kOhm zero resistor into the steering gates, so for about 0.3 us vagc sat below its reference and the regeneration was off. The steering reference now passes an equal rhigh into an equal gate load (vagcref_rc), and the dip is gone.

Power-down leakage of the wide steering and load devices
--------------------------------------------------------

The first power-down run at ff_hot gave 197 nA against 125 nA before. The regenerative OTAs drew 68 nA through their widened pmos loads and tail switches, and the amplitude control 49 nA, most of it from a pulled-up mirror gate that left vdda on the error pairs while vagc sat at ground. The pmos loads now have short switches of 6 to 9 um at their sources, the tail switches were narrowed to 4 um, and the AGC load is switched at its source with its gate pulled down.

Amplitude low at the top of the range
-------------------------------------

At VTUNE = 0.9 V the integrators sink a systematic output current of about 4.7 uA at 22 uA of tuning current, which puts OUTI about 57 mV above vcmf and OUTQ 37 mV below it. The shared crest and trough holds take the higher crest and the lower trough, so the loop reads the centre difference as amplitude and settles at 170 to 179 mV at tt. The regenerative OTA's own systematic output current is 57 nA there. This is left to the integrators' headroom at the bounded full-scale current.

Frequency window of the search at the slow end
----------------------------------------------

The tune run at ss_cold failed at VTUNE = 0.2 V although the macro oscillated. Every wake deck carried the search's own frequency measurement, which counts three rising crossings of the mean of OUTI over 8 to 12 us. At 0.4 MHz that window holds less than two cycles and the mean sat 220 mV above VCM, so the third crossing never came, ngspice reported an error, and the run was retried and failed. Only the search runs now carry that measurement, and the wakes at the ends and at 2 MHz are measured from their waveforms. The same window failed the search itself at ss_cold, where VTUNE = 0.48 V gives 0.5 MHz. A first fix timed one period from release in a 14 us run, but that period read up to 6% away from the settled frequency, and two mismatch samples ended at 2.11 and 2.12 MHz. The search now times two periods of OUTI against VCM from 10 us in a 16 us run. The devices added for the supply sense changed the mismatch draws of the samples (sample 1 gives 0.476 MHz at the first search point, against 0.471 MHz before), and two ss_cold samples then oscillated below about 0.45 MHz at the first search point (VTUNE = 0.48 V), so their third crossing fell after 16 us. The search run now ends at 19 us, which holds two periods down to 0.35 MHz.

Power-up run shorter than the wake
----------------------------------

After the bench clock was given a fixed window from 90% of the second ramp, the VDDA-first case still ended at 207 us, about 1.5 us before READY, and the bench reported no READY edge. Both cases now run to 221 us.

OUTQ short of the centre at release
-----------------------------------

At ss_cold OUTI - OUTQ stood at 237 mV when the clamps opened, against 190 to 210 mV. OUTQ is clamped to vcmf, the output of the centre follower, which slews the clamped node, its 2 pF and the reference arms at about 0.12 V/us there, so OUTQ was still about 60 mV below the centre after 4 us. A switch now joins vcmf to the string tap while the clamps are closed, and the split is 199.4 mV at ss_cold (osc bench).

Balance of vagc over the tuning range
-------------------------------------

With a regeneration floor of 0.6 uA and thin-oxide tail mirrors, vagc settled 7.0 mV above vagcref_rc at VTUNE = 0.2 V, 14.4 mV near 2 MHz and 23.7 mV at 0.9 V. A fast step of VTUNE from 0.2 V to 0.9 V left the steering 17 mV short while the loss grew 28 times, and the amplitude fell to 31.6 mV before the loop caught up.

Operating-point runs of one regenerative OTA with ireg forced found the cause in the tail mirrors. The thin-oxide diodes (L = 2 um) sat at 0.15 to 0.28 V, while their copies xmst, xta and xtb saw 0.42 to 0.55 V on their drains. In weak inversion that difference raises the copies through DIBL, and the pair tails came out at 1.8 times the tuning current at VTUNE = 0.2 V, 1.5 times near 2 MHz and 1.14 times at 0.9 V. The low end therefore had about 60% more regeneration per microampere than the top.

The changes below were tried on copies of the agc bench at tt with the extracted integrators. Each figure is the steering difference vagc - vagcref_rc in millivolts, averaged from 20 to 28 us. The first row comes from the agc and vtune_step runs of the merged design, and the last row is the circuit as kept.

==================================================== ========== ========== ==========
Change                                               VTUNE 0.2  VTUNE 0.5  VTUNE 0.9
==================================================== ========== ========== ==========
as merged                                            7.0        14.4       23.7
regenerative pair w=57u l=0.28u, floor 0.2 uA        9.3        15.7       23.1
thin-oxide mirrors at L = 8 um, no floor             13.3       18.4       24.5
thick-oxide mirrors, no floor                        18.0       21.1       28.4
thick-oxide mirrors, 3.6 kOhm under xms_b            17.0       16.8       15.1
thick-oxide mirrors at 48 um, 2.9 kOhm under xms_b   17.0       17.3       17.9
==================================================== ========== ========== ==========

The wider regenerative pair changed little, because the pair was already in weak inversion. It was dropped, which also keeps the attenuator load that the integrators were trimmed against. Mirrors at L = 8 um still copied the low end 1.5 times high. Thick-oxide mirrors at the density of the integrators' tail diode sit at 0.5 to 0.65 V and copy the tuning current within 11%, and the floor is no longer needed, because the tail then scales with the loss down to the pedestal.

With these mirrors the steering pair alone still settled 10 mV higher at VTUNE = 0.9 V than at 0.2 V, because the running oscillator needs relatively more regeneration at full scale than the AC loss of the integrators predicts. A resistor in the source of the reference device xms_b drops a voltage that grows with its share of the tail, about 0.4 mV at the low end and 9 mV at full scale with 2.9 kOhm, which cancels that rise. The preset follows the new balance at 18 mV. The bleed reference xbl_t and the detector bench's tail load use the thick-oxide diode too.

With the balance flat, the vtune_step bench at tt gives a lowest cycle peak of 156.8 mV after the step up, against 31.6 mV before, and 186.5 mV after the step down, with settling times of 1.5 us and 1.0 us. At ff_hot the figures are 127.8 mV and 208.0 mV, settling in 5.8 us and 10.5 us.

Overshoot after a step of VREF
------------------------------

The agc bench gave 58.7% overshoot at VTUNE = 0.5 V against the 25% limit. A copy of that run with vagc, vint and vagcref_rc saved showed that the proportional path alone made the excess. Within 1 us of the step the steering difference rose by 1.5 mV through xrz, while vint moved by less than 0.1 mV, and the envelope grew by 17% in 1.5 us and passed its new level by 12 mV before the difference turned. The mirrors had copied the regenerative tails 1.5 times high at this point, and the plant gain with them. With the thick-oxide mirrors alone the copy gave 23%, with a wake preset 10 mV above the balance still decaying before the step. With the preset at the new balance and the same PI network, the agc bench at tt gives 1.7% at VTUNE = 0.5 V, 12.2% at 0.2 V and 4.6% at 0.9 V.

Power-down operating point with thick-oxide tails
-------------------------------------------------

With the thick-oxide tail mirrors the vtune_step run at ss_cold stopped at its power-down operating point (gmin and source stepping failed, then "timestep too small"). The steering tail node and the two pair tail nodes of each regenerative OTA float between off devices in power-down, and the thick-oxide devices under them leak almost nothing at -40 C. Whether the solver found a solution then depended on unrelated sizes, such as the width of xbl_t. Small NMOS devices to ground on these nodes let the operating point converge by gmin stepping, but the power-down current at ff_hot rose to 10 uA, because the wide, short steering devices then saw the full supply from their drains, which rest at VDDA, and leaked 1.5 uA each. The nodes are now pulled up to VDDA by small PMOS devices gated by pdb (xss_on, xtsa_on, xtsb_on), so no device above them has a drain-source voltage in power-down. The regenerative_pair cell gained the pdb port for them. With the pull-ups, gmin and source stepping still failed at ss_cold, and only the transient operating point completed. The cause was the clamp. The sequencer's outputs stand low at the operating point until its first event, so the macro was solved unclamped in power-down, with every hold gated by clamp or clampb open and 44 nodes resting between off devices. The clamp that reaches the analog blocks is now the OR of the sequencer's clamp and pd_a, in two standard cells on VDDA, so the macro is clamped whenever it is powered down. The pd operating point at ss_cold then converges by gmin stepping, with only the nodes inside switched branches left between rails.

AGC settling at ss_cold
-----------------------

At ss_cold the agc bench gives 37.0% at VTUNE = 0.5 V and 33.1% at 0.2 V, against 25%, while VTUNE = 0.9 V gives 10.3% and every point at tt and ff_hot stays under 13%. The envelope does not ring. It rises for about 20 us after the step and is still rising in the final window, so the bench reads the slow approach as overshoot. Copies of the run with vagc saved, with xcagc at 7.5 pF and 5 pF, show why. The settled steering difference at VTUNE = 0.5 V rises from about 18 mV to 21 mV with the 10% larger amplitude at ss_cold, against 0.6 mV at tt, so the regeneration there loses reach with amplitude faster, probably because the 54 mV gate swing of the regenerative pair is a larger part of its 2nUT at -40 C. The error amplifier moved vagc by only 0.2 to 0.5 mV/us for that error, even with 7.5 pF.

Three values of xcagc were tried on copies of the agc bench with the extracted integrators:

=========== ============== ============== ========================================================
xcagc       ss_cold, 0.5   ss_cold, 0.2   remarks
=========== ============== ============== ========================================================
15 pF       37.0%          33.1%          kept
7.5 pF      32.2%          23.4%
5 pF        34.6%          14.1%          tt 11.9% at 0.2 V and 0.3% at 0.9 V, but the wake rings
=========== ============== ============== ========================================================

With 5 pF the wake rings slowly (at tt and VTUNE = 0.2 V the envelope falls to 166 mV after release and reaches 214 mV at 24 us), which puts the READY rows at risk, and the 2 MHz row at ss_cold still misses. The capacitor stays at 15 pF. The remedy is more linear regeneration at the cold corner, so that the balance depends less on amplitude, or more error current with a matching cut of xrz, and both change the balance over the tuning range that the previous notes set.

Two more changes were tried on copies of the same runs. Doubling the error amplifier's tails (xent and xept) gave 17.0% at ss_cold and VTUNE = 0.5 V but 28.5% at tt, where the stronger proportional path overshoots. Doubling the tails and halving xrz gave 28.1% and 21.7% at ss_cold and 8.4% at tt. Neither was kept.

The bench itself did not meet its own stimulus at ss_cold. A step "after the amplitude has settled" came at 30 us, while at ss_cold the envelope was still rising by about 2 mV every 5 us, and the final window closed 20 us after the step, still on the slow approach. The step now comes at 45 us and the run ends at 80 us, with the same 10 us windows. On copies of the runs with the design as kept, the overshoot is then 6.3% at ss_cold and VTUNE = 0.5 V, 5.6% at ss_cold and VTUNE = 0.2 V and 6.1% at tt. At ss_cold and VTUNE = 0.2 V the envelope still rises by about 3 mV over the last 10 us, so the AGC loop there settles in about 40 us and is slower than anywhere else in the range. No row judges that settling, and the wake to within 10% stays below 20 us there (16.9 us, tune bench in the sign-off run).

Supply sense against the resistor corner
----------------------------------------

The crossings run found the supply sense of bias_reference at 1.136 V of VDDA with ss devices and res at its low end, above the lowest supply, so the macro would not have woken there at 1.08 V, and at 0.848 V with ff devices and res at its high end. The sense drop was the reference current across rppd, and the beta multiplier in strong inversion gives a current that goes as 1/(beta R^2), so the drop went as 1/(beta R) and the device and resistor corners pushed it the same way. The three forms tried earlier (see Supply condition for bias_ok) all compared a drop or a current of the reference with junctions.

The sense now compares 0.7 VDDA with 0.7 VREF, from two equal rhigh dividers, on a weak-inversion NMOS pair whose tail is a copy of the reference current. A PMOS common-source stage and a NAND with pdb bring the comparator to full swing. The trip is the divider ratio times VREF.

Without hysteresis the trip followed VREF one for one, so the 10% step of VREF in the agc bench would have moved it to about 1.11 V at ss_cold, above the 1.08 V supply, and the sequencer would have reset with the oscillator running. Once VDDA is good, a switch now shorts the two lowest units of the VREF divider, so the flag clears only below about 0.9 VREF. A first form shorted two upper units of the VDDA divider instead, but the comparator output then fell only to about 0.5 V, the common-source stage lost to its sink, and the lower trip sat at 0.92 to 0.97 V. With the hysteresis on the VREF side the flag also latched high at 0.6 V of a slow ramp at tt, because the pair has no headroom there and the common-source device, then 4 um wide, beat its sink. A pull-up of one sixteenth of the reference current on the comparator output and a 2 um common-source device keep the flag low there. The ref bench gives an upper trip of 1.014 to 1.019 V and a lower trip of 0.899 to 0.912 V at tt, ss_cold, ff_hot and the four crossings. The lower trip is judged by its own row, bias_ok_release, which a copy of the cell without the hysteresis switch misses at 1.009 V (tt).

The first version opened both dividers at the bottom in power-down, and the power-down current at ff_hot rose from 158 nA to 238 nA. The tap then rested at VDDA, and the gate of the 16 um² input device leaked about 60 nA through the tunnelling current of the thin oxide. The VDDA divider now opens at the top, so its tap rests at VSSA, and the power-down current is 173 nA (pd bench at ff_hot). About 10 nA of the rise is the common-source stage's sink, which stands across VDDA in power-down. The VREF divider still opens at the bottom, so that no device on it joins VREF to VDDA, and its tap costs about 10 nA of VREF current in power-down. Holding the comparator output high in power-down, to turn off the common-source stage, was tried and dropped, because the mirror device then conducted backwards from that node into the VREF side of the pair and drew 23 uA.

Rows missed at the crossings of the ranges
------------------------------------------

`make crossings` runs the shortest block benches on the schematic at ss, -40 C, 1.32 V, at ff, 85 C, 1.08 V, and
with the passives against the transistors. The supply sense, which missed there first, is mended in the note
above. The other two misses are below.

Integrator headroom with ss devices and low resistors
-----------------------------------------------------

With ss devices and res and cap at their low ends (27 C), the integrator VDS margin at the full-scale bound was
37.7 mV at 1.2 V and 42.6 mV at 1.08 V. Printing the margin of every device showed that the tail (xmt) of the
OTA whose input is driven 77 mV down limits it at 1.2 V, and the PMOS load at 1.08 V. The bound current is
not the cause, as it is 11.6 uA there against 11.2 uA at ss, -40 C and 1.32 V. The gate common mode of the
attenuators comes from the vatt tap of the VREF string, so it moves the two limits in opposite directions.

.. list-table::
   :header-rows: 1

   * - Attempt
     - vatt
     - Crossing, 1.2 V
     - Crossing, 1.08 V
     - Least at tt, ss_cold, ff_hot
   * - as first built
     - 0.75 VREF
     - 37.7 mV
     - 42.6 mV
     - 69.0 mV
   * - tap one unit higher
     - 0.80 VREF
     - 65.4 mV
     - 35.3 mV
     - 53.7 mV
   * - tap half a unit higher (kept)
     - 0.775 VREF
     - 51.5 mV
     - 50.4 mV
     - 68.8 mV

The tap now sits half a unit higher, with the fifth unit of the string split into two of half length. Both
crossing rows are met, with little to spare at 1.08 V, and the binding corners keep at least 68.8 mV (integ
bench, schematic).

Detector at ff, 85 C and 1.08 V
-------------------------------

At ff, 85 C and 1.08 V the detector reads -5.8% at 2 MHz and -7.4% at 4 MHz against 5%, and its centre gain is
-0.109 against 0.1. At 1.32 V with the same devices and temperature it reads -1.2%, so the supply moves the
balance of the AGC error amplifier, which runs on tails of 4 and 6 nA. The averaged node voltages show the
crest and trough differences to their replicas almost unchanged between the two supplies (16.2 and -12.7 mV
against 15.1 and -11.9 mV), while the fold mirror diodes of the crest pair sit at 24 to 38 mV, about one
thermal voltage, so their copies conduct up to half as much again as the diodes. Three changes were tried on
copies of the detector bench, each on top of the one before.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ff, 85 C, 1.08 V: 2 MHz, 4 MHz, centre
     - tt: 2 MHz, 4 MHz, centre
   * - as built
     - -5.8%, -7.4%, -0.109
     - -1.8%, -3.2%, 0.038
   * - fold mirror in thick oxide, so that its diodes stand at several thermal voltages
     - -7.8%, -9.4%, -0.318
     - -2.3%, -3.8%, -0.213
   * - and a third unit in the crest pair's tail, to rebalance the centre
     - -8.2%, -9.8%, -0.086
     - -3.0%, -4.4%, 0.009
   * - and the output mirror in thick oxide
     - -12.2%, -14.8%, -0.086
     - -5.9%, -7.9%, -0.004

Each step that made a mirror copy more exactly moved the balance further from zero at every corner, so the
present balance relies on the copy errors of its mirrors at nanoampere currents, and these follow the supply
at the hot corner. The design is kept as built. Meeting the row there needs an error amplifier whose balance
does not depend on such copies, for example one that runs at tens of nanoamperes with cascoded mirrors, which
changes the AGC loop and is not done. The row stays listed as unmet at that crossing, with the figures above.

Sign-off run time with the model bench
--------------------------------------

With the model bench, its planted fault and the flow bench added, the clean-clone `.ci/run` took 36.1 minutes on
8 cores, against the 30 minutes aimed at. Every osc run had spent three search runs of 19 us before its 46 us
wake, because the search started at VTUNE = 0.48 V at every corner with a slope of 10 MHz/V, while 2 MHz lies
near 0.598 V at ss_cold and 0.365 V at ff_hot and the slope there is 13 to 15 MHz/V. The search now starts at
the VTUNE where earlier runs found 2 MHz at each corner, with a slope of 14 MHz/V, and it still ends within 0.5%
of 2 MHz wherever it starts. The model bench took a second transistor run whenever the first was more than 1%
from 2 MHz. It now does so only beyond 2.5%, half the window of the function row, because the comparison holds
the model and the transistors at the same VTUNE. The osc runs then needed 0 to 3 search runs (one at tt and
ff_hot), and `.ci/run` took 29.0 minutes with the same verdicts (28.9 minutes on the revision of the README).

Error lines against printed figures
-----------------------------------

The first model bench failed on its own detector run, because the check for ngspice errors took every line
starting with "error" as one, and the detector deck prints error_pct. Its replacement looked only for "error:"
and would have missed ngspice's "Error on line" messages. The osc, powerup and model benches now share one
runner, which takes any line starting with "error" that is not followed by a letter or an underscore, and a
test holds it to both kinds of line. In the same bench, the large-signal sweeps of two block runs were appended
to one file, because ngspice's appendwrite outlives the run, and the fit read the first run's sweep. Each
block run now deletes the file before it starts.

Linear range of the model at the bottom of the range
----------------------------------------------------

The model scaled the integrators' linear range as a power law of Gm through three large-signal sweeps (at the
fit point and at VTUNE = 0.2 and 0.9 V). At the pedestal that law compressed the describing function too far,
and the model read 4.5% low at 0.2 V at tt and 11% low at ss_cold, while it held 3% at the fit point. Its
transistor reference near 2 MHz was also taken from 11 to 19 us, before the AGC had settled at ss_cold. The
linear range is now fitted at six knots of VTUNE and interpolated between them, and the bench compares the model
with transistor wakes of 36 us, measured from 26 to 36 us, at 0.2 V, near 2 MHz and at 0.9 V.

Full-scale bound against temperature
------------------------------------

At ss, 85 C and 1.08 V the top of the range gave 3.17 MHz, because the bound of the tune converter was flat with
temperature (11.2 uA at every corner) while the Gm that a tail current buys falls about 0.72 times from -40 C to
85 C in the strongly inverted input pair. The follower of the bound reference now runs xga at an eighth of the
density of xgb, so that xrg carries tapg plus a difference of VGS that rises with temperature, and the bound
rises 1.25 times from -40 C to 85 C. A steeper bound was tried twice: a VGS difference over rppd from a
thick-oxide pair, and a bound in proportion to ib_tune. Both put the bound at ff, 85 C and 1.32 V (low
resistors) 2.2 times that at ss_cold, where the integrators at ff, 85 C and 1.08 V hold only about 1.6 times
the ss_cold current with 50 mV of VDS margin.

Start-up of the bound reference on the wrong node
-------------------------------------------------

With the follower's diode xgb sourced near 0.1 V, vg sat near 0.25 V and the start-up device that ended on vg
could not beat its weak pull-up, so the start-up stayed half on and raised the reference current. The start-up
now ends on vlim, which stands at 0.7 to 0.95 V once the replica is fed.

Replica density of the limit
----------------------------

Doubling the replica current into the same two units raised vlim to 1.02 V at ss_cold, which left the replica's
PMOS feed about 60 mV of VSD at 1.08 V, and the bound then moved 17% between 1.08 and 1.32 V. Two replica
units against ten limit units keep the replica's former density and headroom.

Tails late at the bottom of the range
-------------------------------------

At ss_cold and VTUNE = 0.2 V the tuning current stayed near zero until 7 us after PD fell, while the clamps open
4.4 us after it, and the oscillation started 11.5 us after PD. The gate line pg of the converter settles with
C nUT / I, and the 0.1 uA pedestal had to pull 17 gates of 16 by 2 um down from VDDA. The mirror diode is now
two units with twice the input current, and a copy unit of the mirror is compared with about two thirds of a pedestal unit.
While the copy carries less, a kick of about twice ib_tune pulls pg down, then it stays off. The current now
reaches 10% of final 0.8 to 1.2 us after PD at 0.2 V and 0.2 to 0.4 us at 0.9 V at every corner, and it is
within 0.01% of final when the clamps open (tuneconv.release_low_pct).

Second harmonic of the tail
---------------------------

Removing the 22:20 skew of the NMOS output mirror raised THD, because the skew had also been cancelling a second
even-order term whose sign is opposite in the two OTAs. With a single-ended drive the common source moves by
about half the input, and the tail's gate-drain capacitance couples it into the tail mirror gate, whose 1:5 ratio
multiplies it, so the tail current is modulated at the signal frequency. Three attempts failed before the cause
was found: larger mirrors with PMOS loads at L = 0.5 um and a narrower tail (1.21% at ff_cold), 0.6 to 2.4 pF on
the mirror gate (the term only moved from 0.89 to 0.82% of output current, since that node is about 19 kOhm at
2 MHz), and 100 to 700 fF from the signal gate into the common source (it loaded the attenuator and raised THD
beyond 200 fF). A 150 fF capacitor from the diode of the driven side, which swings against the common source,
into the mirror gate cancels the coupling (0.91 to 0.10% at ff_cold, 0.14 to 0.27% for 120 to 180 fF).

Offset of the output mirror at ss_cold
--------------------------------------

Without the skew the standing offset of the output mirror returns as an even-order term of equal sign in both
OTAs. At 15 uA a thick-oxide diode sits at 0.55 V (ff_hot) to 0.75 V (ss_cold) and a thin-oxide one at 0.20 to
0.43 V, so no single device holds n3 at the output centre. Widening xn3 and xn4 from 40 to 160 um brought n3
about 50 mV lower at ss_cold and THD of OUTI there from 1.07 to 0.87% on the schematic. Thin-oxide mirrors
balanced the offset better but lost the headroom at the full-scale output current. PMOS loads at L = 0.7 um made
the wake overshoot to 476 mV and last 23 to 26 us, and the frequency search then read 2.00 MHz where the settled
oscillation ran at 2.16 MHz, so L = 0.35 um is kept.

Integrator headroom at ss_hot
-----------------------------

With the gates driven from the loaded vatt tap, the integrator stack at ss_hot and the full-scale bound leaves
the tail 34 mV above its saturation voltage, against the project's 50 mV. At ss_hot the pair needs VGS = 0.57 V
at 41 uA, and at 17 uA a tuning current the tail falls out of saturation altogether (-19 mV). Wider mirrors and
longer PMOS loads did not move the margin, a tail ratio of 2.5 with a mirror ratio of 6 or 8 lowered it to 34 and
-19 mV, and the bound's own slope was held to 1.25 from -40 C to 85 C for the same reason. The row stays listed
as unmet at ss_hot with these attempts.

Top of the range at ss_hot
--------------------------

The top of the range at ss_hot stayed short of 4.0 MHz after three recorded attempts on the bound (Full-scale
bound against temperature): a VGS difference over rppd from a thick-oxide pair, a bound in proportion to ib_tune,
and the kept follower of tilted density, which gave 3.365 MHz. A fourth attempt took the integrating capacitance
from 16 to 12 units a node. It gave 4.27 MHz at ss_hot, but 1.10 MHz at VTUNE = 0.2 V at ff_hot, where the
pedestal rises to 0.69 uA against 0.44 uA at ss_hot, and at ss_hot and 0.2 V the AGC dipped to 150 mV after
release and settled only 28 us after PD. It was not kept. The row stays listed with its best figure.

Gm row of the drawn cell at the crossed corners
-----------------------------------------------

The cell's gm row fed both tails with the 2.3 uA that gives 2 MHz at tt. At the new corners that current gave
64.2 uS at ss_hot and 100.2 uS at ff_cold, outside 65 to 100 uS, although the macro tunes to 2 MHz there with
4.0 and 1.6 uA. The row now takes at each corner the tuning current that the osc bench of the macro printed at
2 MHz (itune_ua).

Amplitude against the supply
----------------------------

A step of VDDA by 100 mV at 2 MHz moved the settled amplitude by 1.2 to 5.3%. The balance of the AGC error
amplifier rested on the copy errors of its mirrors at a few nanoamperes, and a thin-oxide NMOS there changes its
current by 11 to 60% for 0.3 V of drain voltage even at L = 16 um, while a thin-oxide PMOS changes by under 1%.
The drains of the fold mirrors and of the trough pair stand at ex and vagc, whose difference follows VDDA. Every
NMOS that carries error current is now thick oxide at L = 4 um (under 1% for the same step), the load is a long
PMOS, and the holds on nanoampere nodes are thick oxide, because a thin-oxide hold leaks 0.4 to 1.1 nA at ff,
85 C. Copies of the osc deck with the step then gave 0.2% or less at tt, ss_hot, ss_cold and ff_hot.

Detector against temperature
----------------------------

With ten detector units against one replica unit, the conduction offset of a 200 mV sine moved about 16 mV on
each hold from -40 to 85 C, so the amplitude settled about 8% low at the hot corners (175.8 mV at ss_hot and
2 MHz, and the detector bench read -8.0, -6.6 and -9.3% at 2, 1 and 4 MHz there). Against a replica of 2.5
units the offset is nearly independent of temperature and frequency, and reads 35 to 40 mV low on each hold.
The crest replica therefore sits on a new tap 0.8 unit below the clamp level (vcrest, with its own decoupling),
and the trough replica tap moved 0.54 unit up. The detector bench now reads within -0.8% and +3.2% at the five
corners from 1 to 4 MHz.

Wake dip at ss_hot
------------------

At ss_hot the settled vagc sits 25 to 29 mV above its reference, against 14 to 20 mV at the other corners, so the
18 mV preset let the envelope dip to about 170 mV after release, and its last few percent settled with a time
constant near 15 us, after READY. The preset is now 21.6 mV, the error-amplifier tails are 20 nA each and the
zero resistor is 375 kOhm (zero near 28 kHz). Tails of 20 nA with 500 kOhm gave 26% overshoot on a VREF step at
tt, and 20 nA with 250 kOhm left the wake at ss_hot and 0.2 V ringing with READY about 4 us early.

Sign-off run time at five corners
---------------------------------

With five corners and the supply, low-VTUNE mismatch and model comparisons added, a whole sign-off run on a copy
of the project was past 45 minutes before its new benches had started, because every run was about three times
slower than alone with eight to ten simulations sharing the cores. Two costs were removed. The osc and supply
benches now make their first wake at the VTUNE where earlier runs found 2 MHz at that corner, and search only
when that wake lands more than 1% away, instead of making up to three search runs of 19 us before every wake.
The model's tuning range for the rows model_tune_low and model_tune_high is a bench of its own that fits and runs
the model without transistor wakes, so the planted fault on the converter's limit no longer reruns the
transistor comparisons at every corner.
Clean clones of the same design, with the same simulations and figures, then took 63.1, 54.6 and 72.1 minutes
for the whole of .ci/run. The CPU time of the same work was 22822 s in the 54.6-minute run and 30704 s in the
72.1-minute run, so the speed of this machine varies, and the run is not held under 60 minutes.

AGC overshoot at ff_cold
------------------------

The error amplifier's tails rose from 6.25 to 20 nA and its zero resistor fell from 500 to 375 kOhm so that the
wake at ss_hot settles before READY. The clean-clone sign-off run then gave 38.5% overshoot on the 10% step of
VREF at ff_cold and VTUNE = 0.5 V and 41.5% at ff_cold and VTUNE = 0.9 V, against 25%, while the other corners
stay between 1.6 and 20.5% at VTUNE = 0.5 V (20.5% at tt, 18.8% at ff_hot). The loop's crossover grew with the
error transconductance while its zero moved up less, and at ff_cold the regeneration per volt of steering is
largest. Two attempts on copies of this revision, with the agc bench at ff_cold alone: a zero resistor of
500 kOhm (184 um of rhigh, and the same for the reference's xrzr) gave 64.5% at VTUNE = 0.5 V and 226.5% at
0.9 V, and one of 250 kOhm (92 um) gave 19.4%, 1.1% and 9.0% at 0.5, 0.2 and 0.9 V. The 250 kOhm case had
left the wake at ss_hot and 0.2 V ringing, with READY about 4 us before settling, when the AGC was first set,
and it was not rerun at the other corners, so it is not kept. agc_stability and agc_stability_high stay listed
in signoff/pending with the figures of the sign-off run.
Keeping the zero a third of the crossover or less at ff_cold, and the settling at ss_hot, needs the preset of
the AGC integrator to follow the corner rather than a faster loop (design review finding 40).

Dip after a VTUNE step
----------------------

After the 100 ns step of VTUNE from 0.2 to 0.9 V the lowest cycle peak is 99.1 mV at ff_hot and 99.5 mV at
ss_hot, against 100 mV (120 mV at tt, 146 to 150 mV at the cold corners), while the settling stays within
9.5 us. The settled steering difference moved up with the new detector replica and preset, so the step leaves
the loop further from its new balance at the hot corners. No attempt on it is recorded yet, and the row stays
listed.

Model at the bottom of the range
--------------------------------

With the linear range fitted at six knots, the model holds the transistors within 2.1% at 0.9 V and 2.7% near
2 MHz at every corner, but reads 2.7 to 4.4% low at VTUNE = 0.2 V (-4.4% at ff_cold, -4.0% at ss_cold, -3.2% at
ff_hot, -3.0% at tt). At the pedestal the describing function of the DC large-signal curve at 200 mV compresses
the small-signal Gm by about 20% (0.81 at ss_cold), and the running transistors oscillate faster than that
predicts, although they settle at about 210 mV there, above the 200 mV the model uses. The cause is not found,
and the row model_frequency_low stays listed.
