Trim string and tap tree
========================

Design
------

gcr_trim holds the 4-bit trim of VREF. The output branch of the macro runs from
vtop, where the core's output leg current I0 and the squarer's Isq enter, down a
string of 15 equal steps to r3top, and then through the 129 units of R3+R4 inside
gcr_core to VSS. Every tap of the string carries the same current, so each code
scales the whole VREF(T) by a fixed ratio and leaves the box TC as it is.

Each step is four rppd units of the core's unit (2 um by 13 um). RA is one unit
beside RB in series with RP and RQ in parallel, so a step is R || 1.5 R = 0.6 R.
Code 8 puts 129 + 8 x 0.6 = 133.8 units under VREF, and one step is 0.6/133.8 =
0.448% of VREF at code 8. The string uses the unit of R3 and R4 so that the step
keeps its share over process and temperature. The dummy units RD sit at both ends of
the string with both pins and the body on VSS, as the dummies of gcr_core do.

A tree of 30 sg13_hv_nmos pass devices takes VREF from one of the 16 taps, with four
devices in series on every path. Level 0 (MT0B and MT0, 16 devices) sits at the taps
and takes t0_b on the even taps and t0 on the odd ones. Levels 1, 2 and 3 follow with
8, 4 and 2 devices on t1, t2 and t3 and their complements, and level 3 joins at VREF.
Code k connects tap k to VREF, tap 0 being r3top and tap 15 being vtop, so a higher
code gives a higher VREF. VREF drives only the ADC's 2 pF, so no DC current flows in
the tree, and its resistance adds only to the output resistance of VREF.

MNV pulls VREF to VSS while en_b is high. In power-down each gcr_trimshift holds both
of its outputs low, so every pass device is off with no voltage across it.

The schematic carries estimated wire loads on vtop (15 fF), VREF (20 fF), t0 and
t0_b (15 fF each), which run along all 16 level-0 gates, and t1 and t1_b (10 fF
each).

=============== ============ ==========================================================
Device          W/L (um)     Reason
=============== ============ ==========================================================
RA, RB, RP, RQ  2/13 rppd    the unit of R3 and R4, 15 of each, one step is 0.6 unit
RD              2/13 rppd    one dummy unit at each end of the string
MT0 to MT3B     2/0.6        half the gate area of the first 4/0.6, for the supply
                             rejection. Four in series stay under 10 kohm with tap 15
                             at 1.25 V, against 12 kohm. L of 0.6 um because VGS
                             reaches VDDA less a tap voltage
MNV             1/1          holds VREF at VSS in power-down
=============== ============ ==========================================================

All pass devices have one size, so every path of the tree is alike. At ss, 3.0 V and
-20 C a pass device on tap 15 sees a VGS of only 1.75 V with its body 1.25 V below
the source. The junction areas come from the kit's own calculation.

The four on devices of the selected path have their gates at VDDA, and their gate
capacitance couples VDDA ripple into the path and VREF. With the first 4/0.6 devices
the macro's supply rejection at 100 kHz fell from 34.3 dB to 27.1 dB at typical.
The devices are now 2/0.6, which halves that coupling and doubles the tree
resistance. The highest tree resistance is then 9.8 kohm, at ff, 3.0 V and 85 C with
tap 15 at 1.25 V, which leaves 2.2 kohm of the 12 kohm budget for the wiring of the
drawn tree. Filtering the on level of the gate lines instead was tried in
gcr_trimshift and is described in its note.

Ports
-----

The port order of the subcircuit is

    .subckt gcr_trim VSS en_b vtop r3top t3 t3_b t2 t2_b t1 t1_b t0 t0_b VREF

========== ========= ==================================================================
Port       Direction Function
========== ========= ==================================================================
VSS        ground    ground, substrate and the body of every device
en_b       input     high in power-down, pulls VREF to VSS
vtop       inout     top of the string (tap 15), where I0 and Isq enter
r3top      inout     bottom of the string (tap 0), the top of R3 in gcr_core
t3, t3_b   input     code bit 3 and its complement at VDDA level, both low in power-down
t2, t2_b   input     code bit 2 and its complement
t1, t1_b   input     code bit 1 and its complement
t0, t0_b   input     code bit 0 and its complement
VREF       output    the selected tap, into the ADC's 2 pF
========== ========= ==================================================================

Testbench
---------

benches/blocks/trim_tree.sp feeds vtop with 4.4 uA, the bench's stand-in for the
core's output leg, and puts 129 separate units of the core's rppd from r3top to VSS
as R3+R4. Every t and t_b line comes from a VDDA-level source through 10 kohm, and
VREF carries 2 pF. You run it with

    signoff sim signoff/blocks.toml trim_tree --corner typical

For each code the bench runs an operating point and reads VREF, then an AC point at
1 Hz with 1 A of test current into VREF. The string above the tap carries no AC
current, so vtop moves with the tap, and VREF less vtop is the resistance of the four
pass devices alone. The bench then raises the leg current until vtop sits at 1.25 V,
the macro's highest tap at slow, and measures code 15 there as tree_top_kohm, because
the bench's 4.4 uA is less than the macro's I0 plus Isq and puts the taps below the
macro's.

For the leakage the bench holds VREF at its code-8 level through 1 kohm, switches on
the upper three devices of code 8's path and holds both level-0 lines low. Nothing
then feeds the path from the string, so the hold source carries every junction and
channel leakage that VREF and the path collect from the off devices and MNV.

The figures are step_min_pct and step_max_pct, the smallest and largest step as a
share of VREF at code 8, step_design_error_pct, the worst error of a step against
0.6/133.8, monotonic, tree_kohm, the worst tree resistance over the 16 codes,
tree_top_kohm, vref_code8_v and leak_na. The bench prints no figure when a code
gives no VREF through the tree, when vtop misses 1.25 V, or when VREF was not held.

Results
-------

With the 2/0.6 pass devices the bench was run at slow and at ff_3v0_hot, the corner
with the highest tree resistance of the earlier 4/0.6 runs, with
``signoff sim signoff/blocks.toml trim_tree --corner slow --out build/tree_slow`` and
``signoff sim signoff/blocks.toml trim_tree --corner ff_3v0_hot --out build/tree_ff_3v0_hot``.
Every row judged there was met.

=============== ============== =========== ============= ========== ============
Corner          Step error (%) Tree (kohm) Tap 15 at     VREF at    Leakage (pA)
                                           1.25 V (kohm) code 8 (V)
=============== ============== =========== ============= ========== ============
slow            0.0002         6.55        7.45          1.1017     0.004
ff_3v0_hot      0.0002         7.48        9.83          0.9196     1.76
=============== ============== =========== ============= ========== ============

The smallest and the largest step were 0.4484% of VREF at code 8 at both corners,
and every code was monotonic. The other 13 corners have not been run with 2/0.6.

The supply rejection of the whole macro at 3.0 V with the 2/0.6 devices, from
``signoff sim signoff/gavcurveref.toml psrr --corner CORNER --out build/psrr_CORNER``
on the extracted core and squarer, is in the table below beside the runs with 4/0.6
and without the tree.

====================== ========= ========= =========
PSRR at 100 kHz (dB)   Typical   Slow      Fast
====================== ========= ========= =========
before the tree        34.3      33.0      36.2
4/0.6 pass devices     27.1      26.3      28.2
2/0.6 pass devices     29.8      28.9      31.2
====================== ========= ========= =========

The stretch row psrr_100khz asks for at least 25 dB, so it is met, but the rejection
is still 4.5 dB short of its level before the tree at typical. PSRR at 100 Hz is
87.1, 86.7 and 88.7 dB at typical, slow and fast in the same runs.

From the typical run of this bench on commit df57159, one unit is 1.72 kohm. Code 15 puts 4.2 units more
under VREF than code 8, about 7.2 kohm. With the 9.8 kohm tree, code 15 adds at most
about 17 kohm to the output resistance of VREF, against the budget of about
23 kohm.

Design failures
---------------

The first testbench printed empty figures after the extra operating points for tap 15
at 1.25 V and for the leakage. ngspice keeps a vector in the plot of the analysis that
made it, and each new analysis starts a new plot, so the step figures computed before
them were gone. The run was voided by signoff, so no figure passed. The bench now keeps
every result in the constants plot, which each later plot can read, and checks every
measure before it prints any figure.

Schematic
---------

The schematic is xschem/gcr_trim.sch and its symbol xschem/gcr_trim.sym. The string
and its dummies are on the left, the four tree levels run from left to right, and the
pull-down and the VREF wire load sit at the right, with the gate-line wire loads below
the tree. ``make netlist`` writes build/netlist/gcr_trim.spice.
