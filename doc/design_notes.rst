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

Every clock edge costs about 40 time points, because the stdcell buffers and the adc_bridge break the step, and XSPICE forces trtol to 1 for the whole circuit. A 12 us run took 100 s with the clock running and a quarter of that without it. The bench clock stops 6 us after READY is due (260 cycles, 70 in the search runs), because the sequencer holds its state without it. Clock feedthrough is therefore not part of the settled window of osc.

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
