# gavcurveref

gavcurveref is a power-gated, curvature-compensated bandgap reference hard macro on IHP SG13G2. It gives an untrimmed VREF near 1.19 V from a 3.0 to 3.6 V supply over -20 to 85 C, for the column ADCs of an image-sensor chip, and a 4-bit trim input TRIM[3:0] scales it in steps of 0.448%. The ADC control powers it down between frames with PD, and it is back within 0.5% 8 to 16 us after PD is released, as the table below gives at each corner.

A Kuijk pair of npn13G2 (16 and 128 instances of one emitter) sets IPTAT = VT ln 8 / R2, and an rppd resistor R1 from each diode node to VSS adds VBE/R1, so each cascoded PMOS leg carries a current I0 with the right temperature slope. A translinear loop of saturated hv NMOS squares a copy of IPTAT over a flat bias Ia taken from I0. The output leg's I0 and the squared current both enter the top of the output branch, vtop, which runs down a trim string of 15 equal steps to r3top and through R3+R4 to VSS, and the squared current cancels the T ln T bow of VBE. A 16:1 tree of hv NMOS pass devices takes VREF from the tap that TRIM[3:0] selects, so each code scales the whole VREF(T). A two-stage Miller op-amp with a weak-inversion PMOS pair holds both diode nodes equal, a beta multiplier biases it, a start-up injects into the core until IPTAT exists, and hv level shifters turn PD and the four trim bits into VDDA-level signals. Every MOS is sg13_hv, resistors are rppd, capacitors cap_cmim.

```
                                      CLK, RST_N, TRIM_LOAD, TRIM_IN[3:0]
                                                |
                                      +---------v------------+
                                   +->| gcr_trimctl (VDDD,   |
                                   |  | standard cells)      |
                                   |  +---------+------------+
                                   |            | TRIM[3:0], applied only while PD is high
 VDDD   PD (high = off) -----------+            |
   |     |                                      |
 +-v-----v-----+  en, en_b at VDDA level   +----v--------------+ t, t_b, both low
 | gcr_pdshift |----> every block -------->| 4 x gcr_trimshift |------------+ unless en
 +-------------+                           +-------------------+            |
 +-------------+ bp  +-----------+ gate  +--------------------------+    +--v--------+
 | gcr_bias    |---->| gcr_opamp |------>| gcr_core                 |    | gcr_trim  |
 | beta mult.  |     +-----------+       | Q1 16 units, Q2 128      |    | 15 steps, |--> VREF
 +-------------+       ^  na, nb         | units, R1 x2, R2, legs,  |    | 16:1 tree |    (2 pF)
   ^ bn                +-----------------| R3+R4 from r3top         |    +-----------+
 +-------------+ na                      +--------------------------+       ^     ^
 | gcr_startup |<----- iptat                | ia, ia2  | iptat  | vtop, r3top |     |
 +-------------+                            v          v        +-------------+     |
                                         +------------------------------+         |
                                         | gcr_squarer                  |---------+
                                         | Isq = A IPTAT^2 / (8 Ia),    | into vtop
                                         | A set by a 2/11 mirror       |
                                         +------------------------------+
```

## Results

gcr_core and gcr_squarer are drawn in Magic, pass the kit's DRC deck with no error and match their schematics in LVS (doc/layout.rst). Every whole-macro figure below comes from ``signoff run signoff/gavcurveref.toml``, which simulates the netlists that Magic extracts from both drawn cells in the same run, with capacitance only, and the other six blocks as schematics with junction areas and estimated wire loads. The figures are from the clean-clone .ci/run of commit f9364fd, whose circuit, benches and register are those of this release, and .ci/run repeats that run on every landing. Every figure is at trim code 8 unless the row names a code. signoff itself labels these runs "on the schematic", because six blocks are still schematics.

| Row | Limit | Typical | Slow | Fast | Netlist | Status |
|---|---|---|---|---|---|---|
| VREF at 27 C | 1.10 to 1.30 V | 1.1858 V | 1.1915 V | 1.1823 V | extracted core and squarer | met |
| Box TC, -20 to 85 C, part without mismatch | at most 15 ppm/C (stretch 8) | 1.04 ppm/C |  |  | extracted core and squarer | met |
| Mismatch landing, 3.0 V, -20 C, 40 seeds | at least 38 of 40 |  | 40 of 40 |  | extracted core and squarer | met |
| VREF sigma of those seeds (own row) | at most 8 mV |  | 7.30 mV |  | extracted core and squarer | met |
| VREF at 27 C against the typical 1.1858 V (own row) | within 1 mV | -0.02 mV |  |  | extracted core and squarer | met |
| PSRR at 100 Hz, 3.0 V | at least 45 dB | 87.2 dB | 86.8 dB | 88.8 dB | extracted core and squarer | met |
| PSRR at 100 kHz, 3.0 V (stretch) | at least 25 dB | 30.2 dB | 29.3 dB | 31.5 dB | extracted core and squarer | met |
| Wake to 0.5%, 2 pF, slower of two releases | at most 20 us | 11.4 us | 15.2 us | 8.1 us | extracted core and squarer | met |
| Supply current, 3.3 V, 27 C | at most 80 uA | 48.2 uA |  |  | extracted core and squarer | met |
| Power-down current, 3.6 V, 85 C, codes 8, 0 and 15 | at most 100 nA |  |  | 3.74, 3.73 and 3.76 nA | extracted core and squarer | met |
| Core loop phase margin | at least 45 deg | 80.1 deg | 86.8 deg | 72.0 deg | extracted core and squarer | met |
| VREF after supply ramps, worse of two orders | 1.10 to 1.30 V | 1.1858 V | 1.1907 V | 1.1816 V | extracted core and squarer | met |
| Highest VREF after a PD release, 2 pF on VREF (own row) | at most 1.30 V | 1.186 V | 1.191 V | 1.182 V | extracted core and squarer | met |
| Model VREF(T) against the transistor curve, relative to 27 C | at most 0.4 mV |  | 0.010 mV |  | model against extracted core and squarer | met |
| Trim step, smallest and largest of 15, share of VREF at code 8 (own rows) | 0.30 to 0.45%, within 2% of 0.4484% | 0.4484% | 0.4484% | 0.4484% | extracted core and squarer | met |
| Every trim step positive (own row) | 1 | 1 | 1 | 1 | extracted core and squarer | met |
| Trim range above and below the target, 27 C (own rows) | at least 2.807% each | 3.37 and 3.37% | 3.87 and 2.91% | 3.06 and 3.66% | extracted core and squarer | met |
| Box TC at codes 0 and 15 against code 8 (own row) | within 0.3 ppm/C | 0.0002 ppm/C |  |  | extracted core and squarer | met |
| Trimmed VREF against the target, 20 seeds a corner, 3.3 V, 27 C (own row) | within 0.274% | -0.196 to 0.216% | all within | all within | extracted core and squarer | met |
| Untrimmed VREF sigma, 40 seeds, 3.3 V, 27 C (own row) | at most 9.5 mV | 8.71 mV |  |  | extracted core and squarer | met |
| VREF noise, 0.1 to 10 Hz, estimate from .noise (own row) | at most 40 uV | 41.3 uV | 40.8 uV | 42.0 uV | extracted core and squarer | missed, in signoff/pending |
| VREF noise, 10 Hz to 100 kHz, estimate from .noise (own row) | at most 150 uV | 163.3 uV | 154.3 uV | 173.2 uV | extracted core and squarer | missed, in signoff/pending |
| DC output resistance at VREF (own row) | at most 1887 kohm | 235.8 kohm | 257.3 kohm | 215.3 kohm | extracted core and squarer | met |
| gcr_trimctl against its reference model, Icarus testbench | 0 mismatches | 0 |  |  | RTL | met |
| gcr_trimctl outputs unknown after reset, Icarus | 0 | 0 |  |  | RTL | met |
| gcr_trimctl routing violations, stock OpenROAD flow | 0 | 0 |  |  | routed gcr_trimctl | met |
| gcr_trimctl setup slack at slow and fast, 5% derate | at least 0 ns | 10.31 and 11.18 ns |  |  | routed gcr_trimctl | met |
| gcr_trimctl hold slack at slow and fast, 5% derate | at least 0 ns | 0.428 and 0.148 ns |  |  | routed gcr_trimctl | met |
| VREF at codes 15 and 0 loaded by gcr_trimctl's RTL, against the ideal drivers, 27 C (own rows) | within 1 mV | 0.010 and 0.009 mV | -0.076 and -0.029 mV | 0.010 and 0.012 mV | extracted core and squarer, RTL in d_cosim | met |
| VREF moved by a load while PD is low, 27 C (own row) | at most 0.5 mV | 0.002 mV | 0.032 mV | 0.002 mV | extracted core and squarer, RTL in d_cosim | met |

The 60 trimmed seeds of that run lie between -0.215 and 0.216% of the target at the three corners. That .ci/run took 1457 s on 8 cores, within the 30 minutes that CI aims at, with signoff/blocks.toml at 1374 s, signoff/gavcurveref.toml at 1219 s and signoff/gcr_core.toml at 435 s side by side (doc/design_review.rst, section CI time). The clean-clone CIs of 4cd6ec4 to 4f057ca gave the same figures but took 1935 to 2210 s, over those 30 minutes, on a machine that ran the same simulation slower from run to run (doc/failures.rst, section CI over 30 minutes with a fixed split of cores). Only the two noise rows of the whole macro and the two stress rows of the block benches stand open in signoff/pending.

The drawn cells have rows of their own on the cell alone, in signoff/gcr_core.toml and signoff/gcr_squarer.toml, which also run DRC, LVS and extraction. doc/layout.rst sets the figures that extraction moves beside those of the schematics.

| Cell row | Limit | Typical | Slow | Fast | Netlist | Status |
|---|---|---|---|---|---|---|
| gcr_core delta-VBE against kT/q ln 8 | 0 to +4.5% | +2.26% | +1.44% | +3.27% | extracted | met |
| gcr_squarer K_eff = 8 Ia Isq / IPTAT^2 at 27 C, Isq referred to A = 1 | 1.1 to 1.4 | 1.250 | 1.240 | 1.260 | extracted | met |

signoff/blocks.toml holds the block benches, the crossings of doc/corners.rst and the stress run, each with rows of the project's own. Their figures are in doc/design_review.rst, doc/corners.rst and the notes in doc/blocks.

The corners are those of signoff/gavcurveref.limits.toml: typical is tt, 3.3 V, 27 C; slow is ss, 3.0 V, -20 C with worst-case passives and bipolars; fast is ff, 3.6 V, 85 C with best-case passives and bipolars. What is still unmet or not built stands in signoff/pending, which CI prints.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply of every block |
| VDDD | supply | 1.08 to 1.32 V | logic supply of the PD input stage only |
| VSS | ground | 0 V | the one ground and substrate |
| PD | input | VDDD logic | high powers the macro down, minimum pulse 2 us either way |
| TRIM3 to TRIM0 | input | VDDD logic | trim code, 8 untrimmed, 0 lowest and 15 highest VREF; static while PD is low, ignored while PD is high |
| VREF | output | about 1.19 V | reference into up to 2 pF, pulled to VSS while PD is high or VDDD is absent |

## Ratings

The PD switches and the level shifter see the full VDDA of up to 3.6 V across their terminals, 9% above the 3.3 V rating of the process specification for sg13_hv devices. This is a rating of the macro: run it at VDDA of 3.6 V at most. The devices that see the rail by design are listed in gavcurveref/stress.py. `make stress` runs the whole macro through power-up in both supply orders, power-down entry and two wake releases at fast and at ss, 3.6 V, -20 C, and prints the worst gate-source, gate-drain and drain-source voltage of every hv MOS and the worst VCE, reverse VBE and VCB of every npn13G2. The signal-path devices are meant to stay at or below 3.3 V. They do not yet, as doc/design_review.rst and signoff/pending say.

## Op-amp compensation

gcr_opamp is the two-stage Miller op-amp that the specification names. Its common-source second stage carries 12 pF and a 78 kohm nulling resistor back to the first-stage output and drives the NMOS that sinks the current of the diode-connected leg master, so the leg gates follow VDDA above the loop bandwidth, which the supply rejection needs. An earlier Miller form found no operating point with the first op-amp, and the macro ran with the plan's alternative, a capacitor from the first-stage output to VSS, until the op-amp's pair was redesigned. doc/blocks/opamp_bias.rst gives the figures of both forms with the new pair.

## Getting started

You need the tools listed below on the PATH and the ihp-sg13g2 kit under `$PDK_ROOT` (default /opt/pdk).

```
make sim     # the whole macro at typical: VREF, TC, supply current and wake time
make test    # pytest of the measurement code beside signoff run, whole, on every configuration in signoff/, side by side
```

Both targets first install the Python packages of requirements.txt and netlist the leaf cells from their xschem schematics into build/netlist. The other targets are listed below.

| Target | Does |
|---|---|
| `make wake` | releases PD with a 1 ns edge and prints the settling time |
| `make corners` | runs every whole-macro bench at every locked corner |
| `make mc SEEDS=40 VDD=3.0` | runs the mismatch bench at slow with fixed seeds |
| `make blocks` | runs the block benches of signoff/blocks.toml at their own corners |
| `make crossings` | runs each block's shortest bench, vref_temp and power_up at the twelve crossings of signoff/blocks.toml |
| `make stress` | prints the worst device voltages at fast and at ss, 3.6 V, -20 C |
| `make layout` | draws gcr_core and gcr_squarer with their Magic scripts into build/gds |
| `make rules` | measures LU.b and the wide-metal spacing on build/gds/gcr_core.gds and build/gds/gcr_squarer.gds, as doc/layout.rst describes |
| `make pex` | extracts both drawn cells and prints vref_temp and psrr at typical on the schematics beside the extracted netlists |
| `make model CORNER=ss` | fits the error model at one corner (ss, tt, ff or slow, typical, fast) and prints its VREF(T) beside the transistor curve, point by point |
| `make trim SEEDS=40` | runs the production trim procedure on SEEDS mismatch samples at typical, slow and fast, 27 C and 3.3 V, and rewrites doc/trim_summary.csv (sigma at 27 C, codes used, worst trimmed error). JOBS sets its cores |
| `make flow` | runs gcr_trimctl through the stock OpenROAD flow in build/flow, in about 40 s on 2 cores, and prints its routing violations and its setup and hold slack at slow and fast with a 5% derate |
| `make signoff` | runs `signoff run` on every configuration in signoff/ side by side, as `make test` does beside pytest, and prints the wall time |
| `make yield N=20000` | reruns the model bench at the three corners and the block sample runs, draws N samples of the model's parameters, each with mismatch and process, trims each at 27 C and 3.3 V by the production procedure, and rewrites doc/yield_summary.csv and doc/img/yield_histogram.png. JOBS (default 2) sets the cores of its signoff sims, and BLOCK_RUNS the folder of the block sample runs |

`make datasheet` writes doc/datasheet.md and its plots doc/img/datasheet_*.png with `python3 -m gavcurveref.datasheet`, which fills the template gavcurveref/datasheet.md.in with tables, figures and plots. It reads the last `signoff run` of every configuration in build/signoff, the model runs of `make model` in build/model, the summaries of `make yield` and `make trim` in doc and the picture of the routed gcr_trimctl. It stops first when the tracked sources under benches, spice, xschem, layout, rtl, signoff and gavcurveref differ from HEAD, because no run would then come from a commit. When a sign-off run is missing or older than those sources, it runs `make signoff` and prints its wall time, and it runs `make model` again at each corner whose run is missing or older. It prints the commit that the runs come from, and the datasheet names that commit and each run by its folder in the project. It reads every input before it writes anything, and it stops with a message that names each input that is missing or cannot be read, and each row that it cannot place. A row that signoff/pending lists and the runs do not measure appears as pending with the first clause of its reason. To write the datasheet from runs made in another checkout, such as CI's clone, copy them into build/signoff and run `python3 -m gavcurveref.datasheet --runs-commit COMMIT`, which checks the inputs and the pending reasons that their reports record against that commit.

doc/datasheet.md and its plots are written from the sign-off runs of the clean-clone CI run of 4cd6ec4 and from the model runs of 218c155, which differs from 4cd6ec4 only in the datasheet template, with `python3 -m gavcurveref.datasheet --runs-commit 4cd6ec4`. On a fresh clone of cc66a6c, `make datasheet` ran the whole sign-off and the three model runs first and took 29 minutes.

The trim code comes from gcr_trimctl (rtl/gcr_trimctl.sv), a register on VDDD that you place beside the macro as its own hardened block. It holds the code that TRIM_LOAD writes and applies a new one only while PD is high. Its self-checking testbench and reset test run in Icarus as the bench trim_logic, the stock OpenROAD flow routes it as the bench trim_flow (`make flow`, doc/blocks/trimctl_flow.rst), and the bench trim_step runs its RTL with the whole macro in ngspice. doc/trim.rst gives its pins and timing and the production trim procedure. The other whole-macro testbenches drive TRIM[3:0] at code 8 from VDDD-level sources through 1 kohm.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a run that ends SIGNOFF PASS is signed off |
| ngspice | every simulation, one thread a run |
| xschem | netlists the leaf cells |
| Magic | draws gcr_core and gcr_squarer from their Tcl scripts, and extracts them under signoff |
| KLayout and netgen | run the kit's DRC deck and the LVS match under signoff |
| Python 3.11 with numpy, scipy, spicelib, klayout, matplotlib and pytest | the measurement code, the model and their tests; spicelib reads the ngspice raw files, klayout the GDS files, and matplotlib draws the datasheet and yield plots |
| Icarus Verilog (iverilog, vvp) | runs gcr_trimctl's testbench and reset test, and its RTL inside ngspice through d_cosim in trim_step |
| OpenROAD flow scripts with yosys, OpenROAD and OpenSTA | synthesise, place and route gcr_trimctl and time it at the slow and fast corners |
| make | the targets above |

## Layout of the project

| Folder | Contents |
|---|---|
| xschem | the eight leaf cells, each drawn with its wires and the reason for each size |
| layout | the Magic scripts of gcr_core and gcr_squarer, the EXTBlock step for their GDS and the scripts that draw their pictures and that of the routed gcr_trimctl in doc/img |
| flow | the stock OpenROAD flow's design files and OpenSTA script for gcr_trimctl |
| spice | the hand-written assembly gavcurveref.spice |
| rtl | gcr_trimctl, the trim register, in SystemVerilog |
| benches | the whole-macro testbenches, the block testbenches in blocks/, the drawn cells' own testbenches in cells/, and gcr_trimctl's Icarus testbench and reset test in logic/ |
| gavcurveref | measurement code (box TC, PSRR, settling, phase margin, noise, device stress, layout rules), the bench post scripts, the error model and its yield run, and the datasheet generator with its template |
| tests | pytest cases, with their inputs in tests/cases and the planted faults in tests/faults |
| signoff | the whole-macro configuration gavcurveref.toml with the locked limits, the block configuration blocks.toml, the drawn cells' configurations gcr_core.toml and gcr_squarer.toml, and the pending list |
| doc | the plan review, the crossings, design failures, block notes, layout, the error model, noise and output impedance, the yield summary and the generated datasheet |
