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

Every figure below comes from the schematic (transistors, estimated wire loads, the sequencer in Icarus through d_cosim). No layout has been drawn yet, so no figure is from an extracted layout, and none is from a model. The runs are named in the last column. The full table of every row at every corner is printed by the sign-off run in CI (build/signoff/westwind/ and the pending list).

RESULTS_TABLE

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
