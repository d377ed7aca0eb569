# westwind-iq

westwind-iq is a quadrature sine-wave VCO macro for an impedance-measurement chip on IHP SG13G2. It gives I and Q sines of 200 mV peak about VCM = 0.55 V, tunable from 1 to 4 MHz by VTUNE, from one analog supply of 1.08 to 1.32 V, over -40 to 85 C. It powers down to a few nanoamperes and wakes to a regulated amplitude under the control of its own sequencer.

The oscillator is the quadrature transconductance-amplifier-capacitor loop of Rodriguez-Vazquez et al., "On the Design of Voltage-Controlled Sinusoidal Oscillators Using OTA's" (Section III-A). Two OTA-C integrators, one of them inverting, form a lossless loop with w0 = Gm/C. The amplitude is held by automatic gain control with no limiter (Section IV-B). A steerable regenerative OTA on each integrator node sets the damping, and a trough detector with an offset-matched replica drives a PI integrator that steers both regenerative OTAs until the damping returns to zero.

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
                                                         | trough detector,  |
                                                         | replica, strings, |
                                                         | AGC integrator    |
                                                         +-------------------+
```

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VDDD, VSSD | supply | sequencer and interface cells, 1.08 to 1.32 V, independent of VDDA |
| VTUNE | input | 0.2 to 0.9 V, a gate |
| VREF | input | 1.0 V bench reference, loaded by the rppd strings (about 20 uA) only while awake |
| PD | input | power-down, active high, asynchronous, VDDD level |
| CLK | input | 10 MHz clock for the sequencer |
| OUTI, OUTQ | output | quadrature sines about VCM, 200 mV peak, for 1 pF each |
| READY | output | high once the amplitude has settled, VDDD level |

## Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone of this revision (`signoff run signoff/westwind.toml`, 16.6 minutes on 8 cores, longest single run 11 minutes for tune at ff_hot), on the schematic (transistors with junction areas and estimated wire loads, the sequencer in Icarus through d_cosim), at tt, ss_cold and ff_hot, with ten fixed-seed mismatch samples at ss_cold. No layout has been drawn yet, so no figure is from an extracted layout, and none is from a model, although the specification names the extracted integrators for the tuning and phase rows. The run writes every row at every corner to build/signoff/westwind/spec/table.md, and the rows still open stand in signoff/pending with their reasons.

| Figure | Limit | Result | Corner | Status |
|---|---|---|---|---|
| Frequency at 2 MHz, tt (function_typ) | 1.9 to 2.1 MHz | 2.006 MHz | tt | met |
| Frequency at 2 MHz (function) | 1.9 to 2.1 MHz | 2.002 to 2.017 MHz | all | met |
| Frequency at VTUNE = 0.2 V (tune_low) | at most 1.0 MHz | 0.915 (tt), 0.768 (ss_cold), 1.10 (ff_hot) | all | pending |
| Frequency at VTUNE = 0.9 V (tune_high) | at least 4.0 MHz | 4.18 (tt), 4.20 (ss_cold), no oscillation (ff_hot) | all | pending |
| Amplitude of OUTI, OUTQ | 170 to 230 mV | 208.2 to 219.3 mV | all | met |
| Amplitude, 10 mismatch samples | 160 to 240 mV | 195.6 to 226.7 mV | ss_cold | met |
| THD of OUTI, OUTQ | at most 1% | 0.61 to 0.83% | all | met |
| THD, stretch | at most 0.5% | 0.75% | tt | missed (stretch) |
| I/Q phase error | within 3 deg | -0.25 to -0.34 deg | all | met |
| Wake time | at most 30 us | 5.8 to 10.2 us | all | met |
| Supply current at 2 MHz | at most 500 uA | 202 uA | tt | met |
| Power-down current | at most 250 nA | 125 nA | ff_hot | met |
| Power-down current, VDDD 1.08 V under VDDA 1.32 V | at most 250 nA | 124 nA | ff_hot | met |
| AGC overshoot after a 10% VREF step | at most 25% | 54.5 to 191% | all | pending |
| Reference start-up | at most 3 us | 0.26 to 0.29 us | all | met |
| Detector against replica | within 5% | -3.4 to +2.0% | all | met |
| OUTI - OUTQ at release | 190 to 210 mV | 192.2 to 193.6 mV | all | met |
| READY after settling | at least 0 us | 9.0 to 13.4 us | all | met |
| Settled amplitude at the ends of the range | 170 to 230 mV | 11 mV at 0.9 V (tt), none at ff_hot | all | pending |
| Sequencer bench failures, unknown outputs | 0 | 0, 0 | Icarus | met |
| Model against transistors | within 3% | no model yet | all | pending |
| Sequencer flow: violations, slack | 0, at least 0 ns | no flow yet | - | pending |

## Use

Two commands on a fresh machine with this kind's tools (ngspice 45, Icarus Verilog, the IHP SG13G2 PDK under PDK_ROOT and the `signoff` command):

| Command | What it does |
|---|---|
| `make proof` | builds the sequencer and runs the 2 MHz proof at typical (`signoff sim signoff/westwind.toml osc --corner tt`), printing its figures |
| `bash .ci/run` | installs the Python packages, builds everything, runs the pytest tests and `signoff run` on every configuration in signoff/, and prints the open items |

The project needs `signoff`, the sign-off tool of this workplace, which judges the benches against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items that stand in signoff/pending, with their reasons.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level westwind_iq.spice |
| rtl/ | wake_sequencer.sv |
| tb/ | the sequencer's self-checking testbench and its run script |
| benches/ | ngspice decks for the sign-off benches |
| westwind/ | measurements (THD, phase, cycle peaks, settling) and the osc trim search, in Python |
| tests/ | pytest tests of the measurements, with their input cases in tests/cases/ |
| signoff/ | the locked limits, the project configuration and the pending list |
| doc/ | design review and design notes |
