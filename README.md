# westwind-iq

westwind-iq is a quadrature sine-wave VCO macro for an impedance-measurement chip on IHP SG13G2. It gives I and Q sines of 200 mV peak about VCM = 0.55 V, tunable from 1 to 4 MHz by VTUNE, from one analog supply of 1.08 to 1.32 V, over -40 to 85 C. It powers down to under 250 nA and wakes to a regulated amplitude under the control of its own sequencer.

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

Every figure below was printed by the sign-off run of `.ci/run` on a clean clone of this revision (`signoff run signoff/westwind.toml`), which ended in SIGNOFF PASS for both configurations. The whole of `.ci/run` took 28.9 minutes on 8 cores (spec check 1344 s, planted faults 363 s), and the longest single run, one ss_cold mismatch sample of the osc bench, 7.0 minutes. The corners are tt (typical, 1.2 V, 27 C), ss_cold (slow, 1.08 V, -40 C) and ff_hot (fast, 1.32 V, 85 C), and the ten mismatch samples have fixed seeds at ss_cold. The Source column tells what was simulated. "Extracted" is the whole macro with the drawn integrators cell extracted by Magic through signoff, its transistor fingers merged, and every other block from its schematic with junction areas and estimated wire loads. signoff marks these rows "on the schematic", because the other blocks are not drawn. "Schematic" is a block bench on the schematic alone, and "model" the Verilog-A model fitted at that corner. The sequencer runs in Icarus through d_cosim in every macro bench. `make datasheet` writes this table from the run's build/signoff/westwind/spec/values.csv, and doc/datasheet.rst carries the same table.

<!-- results written by make datasheet from here -->

| Characteristic | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Frequency at the VTUNE searched for 2 MHz | 1.9 to 2.1 MHz | 1.998 | 1.979 | 2.004 | extracted |
| Frequency at VTUNE = 0.2 V | at most 1.0 MHz | 0.580 | 0.394 | 0.858 | extracted |
| Frequency at VTUNE = 0.9 V | at least 4.0 MHz | 4.628 | 4.434 | 4.739 | extracted |
| Peak of OUTI, OUTQ about VCM | 170 to 230 mV | 194.5, 194.7 | 192.3, 192.5 | 195.4, 195.8 | extracted |
| Lowest to highest cycle peak, ten mismatch samples | 160 to 240 mV |  | 181.6 to 207.1 |  | extracted |
| THD of OUTI, OUTQ | at most 1 % | 0.21, 0.39 | 0.75, 0.58 | 0.20, 0.47 | extracted |
| I/Q phase error | within 3 deg | -0.75 | -0.70 | -0.84 | extracted |
| Wake time from PD low, sequencer included | at most 30 us | 8.9 | 10.4 | 5.8 | extracted |
| VDDA current at 2 MHz | at most 500 uA | 146.9 |  |  | extracted |
| VDDA current in power-down | at most 250 nA |  |  | 173.3 | extracted |
| The same with VDDD at 1.08 V, with VDDD absent | at most 250 nA |  |  | 175.7, 175.9 | extracted |
| AGC overshoot after a 10 % VREF step, near 2 MHz | at most 25 % | 4.1 | 6.4 | 4.3 | extracted |
| The same at VTUNE = 0.2 V, 0.9 V | at most 25 % | 0.4, 1.8 | 5.6, 6.3 | 3.3, 0.4 | extracted |
| Settled peak at VTUNE = 0.2 V, least to most | 170 to 230 mV | 199.6 to 203.7 | 177.3 to 181.7 | 207.5 to 208.8 | extracted |
| Settled peak at VTUNE = 0.9 V, least to most | 170 to 230 mV | 190.9 to 192.5 | 185.6 to 188.0 | 188.7 to 190.2 | extracted |
| Lowest cycle peak after a VTUNE step up, down | at least 100 mV | 159.3, 205.3 | 150.0, 179.3 | 131.7, 208.2 | extracted |
| Settling within 10 % after the step up, down | at most 30 us | 1.5, 0.6 | 1.6, 0.5 | 5.5, 9.7 | extracted |
| READY after settling, near 2 MHz, at 0.2 V, at 0.9 V | at least 0 us | 10.3, 12.4, 12.3 | 8.9, 2.3, 11.3 | 13.3, 12.3, 12.6 | extracted |
| Supplies ramped from zero, READY after settling, wake from the second ramp | at least 0 us, at most 30 us | 11.0, -1.9 | 9.2, -0.1 | 11.8, -2.7 | extracted |
| VREF before VDDA: VDDA on 1 MOhm (mV), VREF current (uA) | at most 100 mV, 1 uA | 0.32, 0.0011 | 0.017, 1.6e-05 | 1.3, 0.052 | extracted |
| Reference start-up | at most 3 us | 0.31 | 0.33 | 0.29 | schematic |
| VDDA at which the macro may wake, and falls back | 0.95 to 1.05 V, 0.8 to 0.98 V | 1.016, 0.905 | 1.014, 0.899 | 1.019, 0.912 | schematic |
| Integrator VDS margin at full scale | at least 50 mV | 90.3 | 73.3 | 83.0, 68.8 | schematic |
| Detector error at 2, 1 and 4 MHz | within 5 % | -1.8, -0.0, -3.1 | -1.9, -1.0, -3.4 | -0.5, 2.7, -2.2 | schematic |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 |  |  | Icarus |
| Sequencer flow: violations, slack at the slow and fast corners (ns) | 0, at least 0, at least 0 | 0, 0.384, 0.132 |  |  | routed layout |
| Model against transistors at 2 MHz | within 3 % | -1.16 | -1.85 | -0.82 | model |
| Model frequency at VTUNE = 0.2 V, 0.9 V | at most 1.0, at least 4.0 MHz | 0.554, 4.614 | 0.351, 4.339 | 0.830, 4.748 | model |

<!-- end of the results written by make datasheet -->

The model rows compare the Verilog-A model, fitted at each corner by the model bench to block simulations of that corner, with a short transistor run at the VTUNE that gives 2 MHz. doc/model.rst gives the model's equations, its fitted parameters and its tuning curve and spectrum. The sequencer rows come from the Icarus testbench around a model of the analog side and from the stock OpenROAD flow (slow and fast corners with a 5% derate). The stretch rows are printed and gate nothing. THD at tt is 0.39% against the stretch 0.5% (met), and VTUNE = 0.2 V gives 0.580, 0.394 and 0.858 MHz against the stretch 0.5 MHz (missed at tt and ff_hot).

Four planted faults are caught in the same run: a limit mirror of the tune converter with two of its five units (model_tune_high), a start-up pull-up of the bias reference gated by pdb (reference_startup), the READY compare of the sequencer against the READY count alone (sequencer_bench), and the attenuator arms of the drawn integrators placed at the capacitor array's unit pitch, too close for the wide-metal space (the layout rule script, in signoff/integrators.toml).

The integrators cell alone has its own configuration, signoff/integrators.toml, with DRC, LVS, its extracted netlist, its area (52001 um²) and the Gm of the block at the 2 MHz tail current. It ends in SIGNOFF PASS in the same run. `make rules` measures LU.b and the wide-metal spacing rules of the specification on the drawn GDS with the project's own script.

The blocks were also run at the crossings of the ranges (ss at -40 C and 1.32 V, ff at 85 C and 1.08 V, and passives against transistors) by `make crossings`, outside CI. Its record is in doc/crossings.rst. The integrator headroom, which missed there with ss devices and low resistors, is met since the attenuators' bias tap moved half a unit up the VREF string (51.5 mV at 1.2 V and 50.4 mV at 1.08 V, against 50 mV). The detector still misses at ff, 85 C and 1.08 V (-5.8% at 2 MHz and -7.4% at 4 MHz against 5%, centre gain -0.109 against 0.1). Three changes to its error amplifier each made it worse, and it stays listed in signoff/pending as out of reach, with the attempts in doc/design_notes.rst.

The output noise is an estimate from .noise of the OTAs on the schematic at tt, made by `make noise` outside CI and recorded in doc/noise.rst with its method and limits, because ngspice has no periodic noise analysis.

## Open items

signoff/pending holds one row, crossing_detector: the detector at ff, 85 C and 1.08 V, a crossing outside the three sign-off corners, which three recorded attempts did not bring within 5%. It is the project's own key, so it fails no check of the sign-off run, and `.ci/run` prints it at its end.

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
