# gavcurveref

gavcurveref is a power-gated, curvature-compensated bandgap reference hard macro on IHP SG13G2. It gives an untrimmed VREF near 1.19 V from a 3.0 to 3.6 V supply over -20 to 85 C, for the column ADCs of an image-sensor chip. The ADC control powers it down between frames with PD, and it is back within 0.5% in about 10 us.

A Kuijk pair of npn13G2 (8 and 64 units) sets IPTAT = VT ln 8 / R2, and an rppd resistor R1 from each diode node to VSS adds VBE/R1, so each cascoded PMOS leg carries a current I0 with the right temperature slope. A copy of I0 into R3+R4 gives VREF. A translinear loop of saturated hv NMOS squares a copy of IPTAT over a flat bias Ia taken from I0, and injects the result at the R3/R4 tap, which cancels the T ln T bow of VBE. A two-stage op-amp holds both diode nodes equal, a beta multiplier biases it, a start-up injects into the core until IPTAT exists, and an hv level shifter turns PD into enables at VDDA level. Every MOS is sg13_hv, resistors are rppd, capacitors cap_cmim.

```
 VDDD   PD (high = off)
   |     |
 +-v-----v-----+  en, en_b at VDDA level, held off while VDDD is absent
 | gcr_pdshift |------------------------------> every block
 +-------------+
 +-------------+ bp  +-----------+ gate  +------------------------------+
 | gcr_bias    |---->| gcr_opamp |------>| gcr_core                     |--> VREF
 | beta mult.  |     +-----------+       | Q1 8 units, Q2 64 units,     |    (2 pF)
 +-------------+       ^  na, nb         | R1 x2, R2, R3+R4 with tap,   |
   ^ bn                +-----------------| cascoded legs, IPTAT copy    |
 +-------------+ na                      +------------------------------+
 | gcr_startup |<----- iptat                 | ia, ia2    | iptat   ^ tap
 +-------------+                             v            v         |
                                          +--------------------------+
                                          | gcr_squarer              |
                                          | Isq = A IPTAT^2/(8 Ia)   |
                                          +--------------------------+
```

## Results

Every figure below is from the leaf schematics with junction areas and estimated wire loads, in the whole-macro benches of `signoff run signoff/gavcurveref.toml` (as `make test` runs it). No cell is drawn yet, so no figure is extracted, although the specification binds vref_27c, tc_box and psrr_100hz on the extracted netlist.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| VREF at 27 C | 1.10 to 1.30 V | 1.1856 V | 1.1913 V | 1.1823 V | met, schematic |
| Box TC, -20 to 85 C | at most 15 ppm/C (stretch 8) | 0.49 ppm/C | | | met, schematic |
| Mismatch landing, 3.0 V, -20 C, 40 seeds | at least 38 of 40 | | 39 of 40 | | met, schematic |
| PSRR at 100 Hz, 3.0 V | at least 45 dB | 79.1 dB | 80.1 dB | 77.2 dB | met, schematic |
| PSRR at 100 kHz, 3.0 V (stretch) | at least 25 dB | 24.0 dB | 23.8 dB | 24.4 dB | missed, schematic |
| Wake to 0.5%, 2 pF, slower of two releases | at most 20 us | 10.3 us | 13.1 us | 8.3 us | met, schematic |
| Supply current, 3.3 V, 27 C | at most 80 uA | 39.2 uA | | | met, schematic |
| Power-down current, 3.6 V, 85 C | at most 100 nA | | | 2.43 nA | met, schematic |
| Core loop phase margin | at least 45 deg | 93.2 deg | 96.0 deg | 88.9 deg | met, schematic |
| VREF after supply ramps, worse of two orders | 1.10 to 1.30 V | 1.1856 V | 1.1904 V | 1.1817 V | met, schematic |
| Model against the extracted curve | at most 0.4 mV | | | | not built |

The corners are those of signoff/gavcurveref.limits.toml: typical is tt, 3.3 V, 27 C; slow is ss, 3.0 V, -20 C with worst-case passives and bipolars; fast is ff, 3.6 V, 85 C with best-case passives and bipolars. What is still unmet or not built stands in signoff/pending, which CI prints.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply of every block |
| VDDD | supply | 1.08 to 1.32 V | logic supply of the PD input stage only |
| VSS | ground | 0 V | the one ground and substrate |
| PD | input | VDDD logic | high powers the macro down, minimum pulse 2 us either way |
| VREF | output | about 1.19 V | reference into up to 2 pF, pulled to VSS while PD is high or VDDD is absent |

The PD switches and the level shifter see the full VDDA of up to 3.6 V across their terminals, 9% above the 3.3 V rating of the process specification for sg13_hv devices. Signal-path devices are meant to stay at or below 3.3 V, which is not yet checked by a run.

## Getting started

You need the tools listed below on the PATH and the ihp-sg13g2 kit under `$PDK_ROOT` (default /opt/pdk).

```
make sim     # the whole macro at typical: VREF, TC, supply current and wake time
make test    # pytest of the measurement code, then signoff run, whole
```

Both targets first install the Python packages of requirements.txt and netlist the leaf cells from their xschem schematics into build/netlist. Further targets are `make wake` (PD released with a 1 ns edge, prints the settling time), `make corners` (every bench at every corner), `make mc SEEDS=40 VDD=3.0` (the mismatch bench at slow) and `make blocks` (the block runs of the plan review). `make layout`, `make pex`, `make model`, `make yield` and `make datasheet` are not built yet and exit with an error that says so.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a run that ends SIGNOFF PASS is signed off |
| ngspice | every simulation, one thread a run |
| xschem | netlists the leaf cells |
| Python 3.11 with numpy, scipy, spicelib and pytest | the measurement code and its tests; spicelib reads the ngspice raw files |
| make | the targets above |

## Layout of the project

| Folder | Contents |
|---|---|
| xschem | leaf cells; gcr_core and gcr_startup are written by hand, the other four are written by their .py scripts with scripts/schematic.py |
| spice | the hand-written assembly gavcurveref.spice |
| benches | the whole-macro testbenches and, in blocks/, the block testbenches |
| gavcurveref | measurement code (box TC, PSRR, settling, phase margin) and the bench post scripts |
| tests | pytest cases, with their inputs in tests/cases |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the plan review, design failures and block notes |
