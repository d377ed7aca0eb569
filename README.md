# westwind-iq

westwind-iq is a quadrature sine-wave VCO macro for an impedance-measurement chip on IHP SG13G2. It gives I and Q sines of 200 mV peak about VCM = 0.55 V, tunable from 1 to 4 MHz by VTUNE, except with slow transistors at 1.08 V at 27 C and above, where the top of the range falls short of 4 MHz, from one analog supply of 1.08 to 1.32 V, over -40 to 85 C. It powers down to under 250 nA on VDDA and wakes to a regulated amplitude under the control of its own sequencer.

The oscillator is the quadrature transconductance-amplifier-capacitor loop of Rodriguez-Vazquez et al., "On the Design of Voltage-Controlled Sinusoidal Oscillators Using OTA's" (Section III-A). Two OTA-C integrators, one of them inverting, form a lossless loop with w0 = Gm/C. The amplitude is held by automatic gain control with no limiter (Section IV-B). A steerable regenerative OTA on each integrator node sets the damping, and crest and trough detectors, each against its own replica, drive a PI integrator that steers both regenerative OTAs until the damping returns to zero.

## Block diagram

```
           VREF                                   VTUNE (via 10 kOhm)
             |                                        |
   +---------v----------+     ib_tune   +-------------v------------+
   |  bias_reference    |-------------->|   tune_converter         |
   |  beta multiplier   |               |   degenerated V-to-I     |
   +---------^----------+               +---+------------------+---+
             | pd      bias_ok         itune|           iregen |
             |           |          +-------v---------+  +------v-----------+
 CLK ->[wake_sequencer]--+- clamp ->|  integrators    |  | regenerative_pair|
 PD  ->[ (d_cosim)    ]-- READY     |  OTA1: Q -> I   |<-|  -g on OUTI      |
       [level shifters on VDDA]     |  OTA2: I -> -Q  |<-|  -g on OUTQ      |
                                    |  2 x cap_cmim   |  +------^-----------+
                                    +---+--------+----+         | vagc
                                        |OUTI    |OUTQ   +------+------------+
                                        +--------+------>| amplitude_control |
                                                         | crest and trough  |
                                                         | detectors against |
                                                         | replicas, strings,|
                                                         | AGC integrator    |
                                                         +-------------------+
```

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VDDD, VSSD | supply | sequencer and interface cells, 1.08 to 1.32 V, independent of VDDA |
| VTUNE | input | 0.2 to 0.9 V, a gate |
| VREF | input | 1.0 V reference, loaded by resistor strings only while awake. It must be valid before PD is released, and before VDDA reaches 0.6 V while PD is low, because the macro wakes only with VDDA above VREF |
| PD | input | power-down, active high, asynchronous, VDDD level |
| CLK | input | 10 MHz clock for the sequencer |
| OUTI, OUTQ | output | quadrature sines about VCM, 200 mV peak, for 1 pF each |
| READY | output | high once the amplitude has settled, VDDD level |

## Results

Every figure below was printed by the sign-off run of `.ci/run` on a clean clone of commit 5bc216e (`signoff run signoff/westwind.toml`, five corners), whose circuits, benches and layout this revision keeps. Later commits added the pending rows, these documents, and the 2 MHz currents of the cell's gm row at ss_cold and ff_cold (2.44 and 1.58 uA where the run used 2.43 and 1.62 uA). signoff/integrators.toml ended in SIGNOFF PASS. signoff/westwind.toml missed the rows listed under Open items, which now stand in signoff/pending, so the same run with that file ends in SIGNOFF OPEN. The whole of `.ci/run` took 63.1 minutes on 8 cores (spec check 3458 s, planted faults 297 s), and the longest single run, the model bench at ff_cold with its three transistor wakes, 16.4 minutes while sharing the cores. The corners are tt (typical, 1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ff_hot (ff, 1.32 V, 85 C), ss_hot (ss, 1.08 V, 85 C) and ff_cold (ff, 1.32 V, -40 C), with res and cap wcs at the slow corners and bcs at the fast ones, and the ten mismatch samples have fixed seeds at ss_cold. The Source column tells what was simulated. "Extracted" is the whole macro with the drawn integrators cell extracted by Magic through signoff, its transistor fingers merged, and every other block from its schematic with junction areas and estimated wire loads. signoff marks these rows "on the schematic", because the other blocks are not drawn. "Schematic" is a block bench on the schematic alone, and "model" the Verilog-A model fitted at that corner. The sequencer runs in Icarus through d_cosim in every macro bench. `make datasheet` writes this table from the run's build/signoff/westwind/spec/values.csv, and doc/datasheet.rst carries the same table with the figures that benches print without a row (output centres, supply pushing, VREF current).

<!-- results written by make datasheet from here -->

| Characteristic | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| Frequency at the VTUNE searched for 2 MHz | 1.9 to 2.1 MHz | 2.000 | 1.993 | 2.003 | 1.989 | 2.008 | extracted |
| Frequency at VTUNE = 0.2 V | at most 1.0 MHz | 0.554 | 0.369 | 0.819 | 0.462 | 0.663 | extracted |
| Frequency at VTUNE = 0.9 V | at least 4.0 MHz | 4.408 | 4.002 | 4.705 | 3.255 | 6.116 | extracted |
| Peak of OUTI, OUTQ about VCM | 170 to 230 mV | 201.2, 201.4 | 197.0, 197.2 | 202.6, 202.9 | 198.9, 199.0 | 201.3, 201.6 | extracted |
| Lowest to highest cycle peak, ten mismatch samples | 160 to 240 mV |  | 190.5 to 204.0 |  |  |  | extracted |
| THD of OUTI, OUTQ | at most 1 % | 0.32, 0.34 | 0.93, 0.67 | 0.17, 0.28 | 0.41, 0.29 | 0.58, 0.71 | extracted |
| I/Q phase error | within 3 deg | -0.72 | -0.67 | -0.81 | -0.70 | -0.75 | extracted |
| Wake time from PD low, sequencer included | at most 30 us | 5.8 | 7.0 | 6.4 | 8.0 | 9.0 | extracted |
| VDDA current at 2 MHz | at most 500 uA | 158.9 |  |  |  |  | extracted |
| VDDA current in power-down | at most 250 nA |  |  | 178.0 |  |  | extracted |
| The same with VDDD at 1.08 V, with VDDD absent | at most 250 nA |  |  | 180.4, 180.6 |  |  | extracted |
| AGC overshoot after a 10 % VREF step at VTUNE = 0.5 V | at most 25 % | 20.5 | 1.6 | 18.8 | 3.9 | 38.5 | extracted |
| The same at VTUNE = 0.2 V, 0.9 V | at most 25 % | 0.0, 0.9 | 2.4, 2.9 | 9.4, 2.4 | 0.6, 4.5 | 0.1, 41.5 | extracted |
| Settled peak at VTUNE = 0.2 V, least to most | 170 to 230 mV | 209.9 to 210.7 | 207.8 to 208.5 | 210.7 to 211.3 | 209.0 to 209.6 | 210.3 to 211.1 | extracted |
| Settled peak at VTUNE = 0.9 V, least to most | 170 to 230 mV | 197.2 to 197.3 | 188.7 to 188.9 | 200.3 to 200.3 | 194.1 to 195.1 | 197.9 to 198.1 | extracted |
| Lowest cycle peak after a VTUNE step up, down | at least 100 mV | 120.2, 179.6 | 146.1, 175.1 | 99.1, 207.5 | 99.5, 215.2 | 150.0, 210.4 | extracted |
| Settling within 10 % after the step up, down | at most 30 us | 3.7, 9.4 | 1.5, 2.6 | 5.5, 10.1 | 9.4, 12.7 | 2.3, 0.8 | extracted |
| READY after settling, near 2 MHz, at 0.2 V, at 0.9 V | at least 0 us | 13.4, 6.8, 13.3 | 12.3, 11.5, 10.9 | 12.8, 6.1, 13.6 | 11.3, 11.9, 5.4 | 10.2, 7.9, 12.5 | extracted |
| Supplies ramped from zero, READY after settling, wake from the second ramp | at least 0 us, at most 30 us | 12.7, -3.6 | 13.1, -0.7 | 13.3, -4.2 | 11.2, 1.2 | 10.2, -1.1 | extracted |
| VREF before VDDA: VDDA on 1 MOhm (mV), VREF current (uA) | at most 100 mV, 1 uA | 0.32, 0.0011 | 0.022, 1.6e-05 | 1.3, 0.052 | 0.9, 0.0023 | 0.098, 0.00029 | extracted |
| Reference start-up | at most 3 us | 0.31 | 0.33 | 0.29 | 0.35 | 0.27 | schematic |
| VDDA at which the macro may wake, and falls back | 0.95 to 1.05 V, 0.8 to 0.98 V | 1.016, 0.905 | 1.014, 0.899 | 1.019, 0.912 | 1.018, 0.911 | 1.015, 0.901 | schematic |
| Integrator VDS margin at full scale | at least 50 mV | 82.0 | 76.0 | 57.9, 65.0 | 33.8 | 135.2, 95.1 | schematic |
| Detector error at 2, 1 and 4 MHz | within 5 % | 0.0, 1.3, 0.1 | -0.5, -0.0, -0.1 | 0.6, 3.2, 0.1 | -0.7, 0.2, -0.8 | 0.6, 2.3, 0.9 | schematic |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 |  |  |  |  | Icarus |
| Sequencer flow: violations, slack at the slow and fast corners (ns) | 0, at least 0, at least 0 | 0, 0.384, 0.132 |  |  |  |  | routed layout |
| Worst THD of either output, ten mismatch samples | at most 1 % |  | 0.66 to 1.20 |  |  |  | extracted |
| Settled peak at VTUNE = 0.2 V, ten mismatch samples | 160 to 240 mV |  | 196.8 to 215.6 |  |  |  | extracted |
| READY after settling at VTUNE = 0.2 V, ten mismatch samples | at least 0 us |  | 9.3 to 11.7 |  |  |  | extracted |
| Wake time at VTUNE = 0.2 V, 0.9 V | at most 30 us | 12.5, 5.9 | 7.7, 8.4 | 13.1, 5.5 | 7.4, 13.9 | 11.3, 6.7 | extracted |
| Tuning current when the clamps open against settled, VTUNE = 0.2 V | within 10 % | +0.000 | +0.002 | +0.000 | +0.001 | +0.000 | schematic |
| Envelope drift over the last 5 us, near 2 MHz, at 0.2 V, at 0.9 V | within 1 % | -0.03, -0.08, +0.01 | -0.01, -0.02, +0.07 | -0.00, -0.01, +0.00 | +0.18, +0.02, +0.26 | -0.03, -0.04, -0.01 | extracted |
| Settled amplitude change after a 100 mV VDDA step | within 2 % | -0.02 | +0.41 | -0.01 | +0.43 | +0.03 | extracted |
| Model against transistors at 2 MHz | within 3 % | -1.05 | -1.42 | -0.99 | -0.17 | -2.67 | model |
| Model against transistors at VTUNE = 0.2 V, 0.9 V | within 3 % | -2.96, -0.48 | -3.98, -1.07 | -3.21, -0.64 | -2.67, -0.55 | -4.45, -2.03 | model |
| Model frequency at VTUNE = 0.2 V, 0.9 V | at most 1.0, at least 4.0 MHz | 0.537, 4.387 | 0.354, 3.960 | 0.793, 4.675 | 0.450, 3.238 | 0.633, 5.992 | model |

<!-- end of the results written by make datasheet -->

The model rows compare the Verilog-A model, fitted at each corner by the model bench to block simulations of that corner, with settled transistor wakes at VTUNE = 0.2 V, near 2 MHz and at 0.9 V. doc/model.rst gives the model's equations, its fitted parameters and its tuning curve and spectrum. The sequencer rows come from the Icarus testbench around a model of the analog side and from the stock OpenROAD flow (slow and fast corners with a 5% derate). The stretch rows are printed and gate nothing. THD at tt is 0.34% against the stretch 0.5% (met), and VTUNE = 0.2 V gives 0.369 to 0.819 MHz against the stretch 0.5 MHz (met at ss_cold and ss_hot only).

Four planted faults run in the same run: a limit mirror of the tune converter with two of its ten units (model_tune_high, which cannot be judged while that row misses at ss_hot and ss_cold, so it stands in signoff/pending), a start-up pull-up of the bias reference gated by pdb (reference_startup), the READY compare of the sequencer against the READY count alone (sequencer_bench), and the attenuator arms of the drawn integrators placed at the capacitor array's unit pitch, too close for the wide-metal space (the layout rule script, in signoff/integrators.toml). The last three are caught.

The integrators cell alone has its own configuration, signoff/integrators.toml, with DRC, LVS, its extracted netlist, its area (52001 um²) and the Gm of the block at each corner's tuning current of 2 MHz, which the osc bench prints. It ends in SIGNOFF PASS at the five corners in the same run. `make rules` measures LU.b and the wide-metal spacing rules of the specification on the drawn GDS with the project's own script.

The blocks were also run at the crossings of the ranges (ss at -40 C and 1.32 V, ff at 85 C and 1.08 V, and passives against transistors) by `make crossings`, outside CI. Its record is in doc/crossings.rst. With the gates of the headroom bench driven from the loaded vatt tap, the integrator VDS margin misses at ss with low resistors (36.1 mV at 1.2 V, 41.6 mV at 1.08 V, against 50 mV), and it stays listed in signoff/pending. The detector, which missed at ff, 85 C and 1.08 V, now passes there with the new replica ratio.

The output noise is an estimate from .noise of the OTAs on the schematic at tt, made by `make noise` outside CI and recorded in doc/noise.rst with its method and limits, because ngspice has no periodic noise analysis.

## Open items

signoff/pending holds the rows that this revision misses, each with its best figure, and `.ci/run` prints it at its end. The top of the range at ss_hot (3.255 MHz against 4.0, and the model's 3.238 MHz), the integrator headroom at ss_hot (33.8 mV against 50) and the THD over the ten ss_cold samples (worst 1.20% against 1%) stand after three recorded attempts each in doc/design_notes.rst. The AGC overshoot at ff_cold (38.5% at VTUNE = 0.5 V, 41.5% at VTUNE = 0.9 V, against 25%), the lowest peak after the VTUNE step up at ff_hot and ss_hot (99.1 and 99.5 mV against 100) and the model at VTUNE = 0.2 V (up to 4.4% low against 3%) were found in the clean-clone run of this revision. Two attempts on the AGC's zero are recorded, and none yet on the other two. At the VTUNE of the 2 MHz point the overshoot also exceeds 25% at ff_hot. The planted fault on the converter's limit cannot be judged while model_tune_high misses. The run time of `.ci/run` is not held under the 60 minutes aimed at: clean clones of the same design took 63.1, 54.6 and 72.1 minutes for the same simulations.

## Layout

![integrators cell](doc/integrators_layout.png)

The integrators cell (256 by 203 um) is drawn by layout/integrators.py, a short KLayout script that places the kit's PCells one at a time. The two OTAs have common-centroid input quads, mirrors and loads, and each has its tail's neutralizing capacitor beside it. The 32 integrating units sit in one common-centroid cap_cmim array with a ring of dummies, and the four attenuator arms are matched and kept short and shielded, away from OUTI and OUTQ. doc/architecture.rst gives the extracted coupling figures. No GDS is committed, and CI builds it from the script before sign-off.

## Use

Two commands on a fresh machine of this kind (ngspice 45, Icarus Verilog, KLayout, Magic and Netgen, OpenROAD-flow-scripts under FLOW_HOME with its OpenROAD and Yosys, the IHP SG13G2 PDK under PDK_ROOT, and the `signoff` command):

| Command | What it does |
|---|---|
| `make proof` | builds the sequencer, draws and extracts the integrators, and runs the 2 MHz proof at typical (`signoff sim signoff/westwind.toml osc --corner tt --samples 0`), printing its figures |
| `bash .ci/run` | installs its packages, runs the pytest tests, the layout rule script and `signoff run` on every configuration in signoff/, and prints the open items |

The project needs `signoff`, the sign-off tool of this workplace, which judges the benches against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items that stand in signoff/pending, with their reasons.

Other make targets:

| Target | What it does |
|---|---|
| `make gds` | writes build/gds/integrators.gds from layout/integrators.py |
| `make extract` | extracts the integrators through signoff and merges the fingers of each transistor |
| `make rules` | measures LU.b and the wide-metal spacing on the drawn cell |
| `make picture` | redraws doc/integrators_layout.png |
| `make unit` | the pytest tests |
| `make flow` | runs the sequencer through the stock OpenROAD flow into build/flow and prints its violations and its slack at the slow and fast corners (about 70 s on 2 cores) |
| `make crossings` | runs the shortest block benches at the crossings of the ranges and rewrites doc/crossings.rst (about 15 minutes on 8 cores) |
| `make noise` | runs the noise bench at tt on the schematic and rewrites the figures of doc/noise.rst (under a minute) |
| `make model` | compiles model/westwind_iq.va with OpenVAF into build/model |
| `make curves` | runs the model bench at tt, then the model's tuning curve, a 1 ms model run for the spectrum at 2 MHz and five transistor wakes beside the curve, and rewrites the figures of doc/model.rst (about 10 minutes) |
| `make plots` | draws doc/tuning_curve.png, doc/spectrum_2mhz.png and doc/wake.png from `make curves` and the osc run at tt of the last sign-off run (needs matplotlib) |
| `make datasheet` | writes the electrical characteristics of doc/datasheet.rst and the results table of this README from build/signoff/westwind/spec/values.csv of the last sign-off run |

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level westwind_iq.spice |
| layout/ | the KLayout script of the integrators cell and its snapshot script |
| model/ | the Verilog-A model of the macro |
| rtl/ | wake_sequencer.sv |
| flow/ | the sequencer's OpenROAD flow: its run script, config.mk, constraints and timing script |
| tb/ | the sequencer's self-checking testbench, its model of the analog side and its run script |
| benches/ | ngspice decks for the sign-off benches, the model's block simulations and the noise bench |
| westwind/ | measurements (THD, phase, cycle peaks, settling), the osc trim search, the model bench and its fit, the model's curves, the finger merge of the extracted netlist, the layout rule script, the reader of the flow's reports, the noise estimate, and the datasheet's tables and plots, in Python |
| crossings/ | the crossing corners and their run script |
| sweeps/ | configurations of runs outside CI, such as the noise bench |
| tests/ | pytest tests, with their input cases in tests/cases/ and the patches of planted faults in tests/faults/ |
| signoff/ | the locked limits, the project configurations and the pending list |
| doc/ | the datasheet, architecture, the model, design review, design notes, the crossings record, the noise estimate and the datasheet's plots |
