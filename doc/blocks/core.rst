Kuijk core
==========

Design
------

gcr_core holds the bipolar pair, the resistors and the cascoded PMOS legs of the
reference. The op-amp forces node na (the diode Q1 and the top of R1A) and node nb
(the top of R2 and of R1B) to one voltage. Q2 has eight times the emitter count of
Q1, so the current in each diode is IPTAT = VT ln 8 / R2, and each leg carries
I0 = VBE1/R1 + IPTAT. The output leg copies I0 into vtop, where the squarer's Isq
joins it. Both run down the trim string of gcr_trim to r3top and on through R3+R4, so
that at trim code 8

    VREF = (R3+R4+8 S) (I0 + Isq)

where S is one trim step, 0.6 of a unit. Every tap of the branch carries the same
current, so each code scales the whole VREF(T).

The leg master is a diode-like PMOS leg whose current the op-amp's output NMOS sinks
on ``gate``. All legs share the cascode gate ``casp`` from gcr_bias. The Ia and 2 Ia
legs feed the squarer. QC is an npn copy of Q1 with its base on na, so it carries
IPTAT, and the NMOS cascode MNC on ``casn`` holds its collector near 0.8 V, below the
bipolar's BVCEO, while it passes IPTAT out on ``iptat``.

In power-down, MPG lifts the leg gates to VDDA, and the branch discharges to VSS
through R3+R4. The VREF pull-down sits at the pin, in gcr_trim. The
schematic carries the dummy units of the drawn cell and no estimated wire loads,
because extraction gives them, as the gcr_core section of Layout describes.

Ports
-----

======= ========= ==================================================================
Port    Direction Function
======= ========= ==================================================================
VDDA    supply    analog supply, 3.0 to 3.6 V
VSS     ground    ground and substrate
en      input     enable at VDDA level, high runs the cell
gate    inout     leg gates, sunk by the op-amp output
casp    input     PMOS cascode gate from gcr_bias
casn    input     NMOS cascode gate of the IPTAT copy
na      output    Q1 node, op-amp input that raises the leg current
nb      output    Q2 and R2 node, the other op-amp input
ia      output    Ia = I0/4 into the squarer
ia2     output    2 Ia into the squarer
iptat   inout     IPTAT copy, sunk from the squarer's input diode
vtop    inout     top of the output branch, where I0 and Isq enter
r3top   inout     top of R3, the bottom of the trim string
======= ========= ==================================================================

Unit plan
---------

Every resistor is a whole number of one rppd unit, 2 um wide and 13 um long, so that
the layout can interleave the strings from one row set. Finer steps than one unit come
from groups of units in parallel in series with the rest of the string. Two units in
parallel give half a unit and four give a quarter. Every mirror device is a whole
number of one 9/18 finger, and every cascode a whole number of one 4.5/2 finger.

========================= ================================================ ==========
Element                   Made of                                          Value
========================= ================================================ ==========
R1A, R1B (each)           115 units, then 2 in parallel, then 4 in         115.75 units
                          parallel
R2                        16 units                                         16 units
R3                        105 units                                        105 units
R4                        24 units                                         24 units
Q1                        16 npn13G2 instances, Nx = 1, diode              16
Q2                        128 npn13G2 instances, Nx = 1, diode             128
QC                        16 npn13G2 instances, base on na                 16
Master, legs A, B, output 4 fingers of 9/18 each                           36/18
Ia leg                    1 finger of 9/18                                 9/18
2 Ia leg                  2 fingers of 9/18                                18/18
Cascodes                  4, 1 and 2 fingers of 4.5/2, like their legs     18/2, 4.5/2, 9/2
MNC                       one device                                       4/2
========================= ================================================ ==========

One unit of R1, in both R1A and R1B, moves the first-order slope of VREF by about
15 uV/K at the typical corner. The grid step is a quarter of a unit, which moves
the slope by about 3.8 uV/K, or 3.2 ppm/C of box TC at 1.19 V, so a balance on the
grid leaves at most about 1.6 ppm/C of slope. One unit of R3 moves VREF by about
8.9 mV, and since Isq now runs through the whole branch, a change of R3 scales the
squarer's share with the rest and leaves the box TC alone. R3 was shortened from 110
to 105 units when the trim string, whose eight steps below code 8 make 4.8 units,
joined the branch. Set the level with R3 first and then the slope with R1.

Each npn13G2 instance has its own 10% area draw in the kit's mismatch model, which
is why Q1, Q2 and QC are drawn as 16, 128 and 16 separate instances. They carry
0.125 uA and 0.016 uA per unit at IPTAT = 2 uA.

Results
-------

Every figure below is from the clean-clone CI sign-off of commit 0ff851b. vref_temp and the mismatch row run on the whole macro with the extracted gcr_core and gcr_squarer (signoff/gavcurveref.toml), and the other benches on the schematics (signoff/blocks.toml). The four mismatch shares come from ``signoff sim signoff/blocks.toml array_delta_vbe core_copy_ratio core_mirror core_resistors --corner slow --samples 40``.

=========================================== ========== ==========
Figure                                      Corner     Value
=========================================== ========== ==========
vref_temp vref_27c_v                        typical    1.1858 V
vref_temp tc_box_ppm                        typical    1.04 ppm/C
vref_temp vref_27c_v                        slow       1.1915 V
vref_temp vref_27c_v                        fast       1.1823 V
vref_squarer_open bow_removed_pct           typical    99.1%
vref_squarer_open bow_removed_pct           slow       87.4%
vref_squarer_open bow_removed_pct           fast       92.8%
vref_squarer_open branch_isq_m20c_mv        slow       14.19 mV
npn_vbe vbe_27c_v                           typical    0.6286 V
=========================================== ========== ==========

The whole-macro mismatch row lands 40 of 40 seeds within 3% of the typical 1.1858 V at slow, 3.0 V, -20 C, with a VREF sigma of 7.30 mV.

The mismatch shares below are sigmas over 40 seeds at slow, -20 C. Each deck refers its device figure to VREF with the linearized core equation, which is derived in the deck's comments, and takes the branch's share of I0, 1.1765 V, and its share of Isq, 14.20 mV, at code 8 from vref_squarer_open at slow (``signoff sim signoff/blocks.toml vref_squarer_open --corner slow``), typed in.

================================ ================== ==================
Share                            Device sigma       Share of VREF sigma
================================ ================== ==================
Delta VBE (array_delta_vbe)      0.509 mV           4.49 mV
IPTAT copy (core_copy_ratio)     3.43%              0.96 mV
Leg mirror (core_mirror)         one 9/18 finger    2.25 mV
Resistor ratios (core_resistors) 0.050% (R1A/R1B)   0.50 mV
================================ ================== ==================

The op-amp offset enters VREF with the same gain as delta VBE, about 9.4 at slow, -20 C, and is measured in the op-amp's own runs.
