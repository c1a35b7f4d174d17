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
MT0 to MT3B     4/0.6        four in series stay under 5 kohm at every corner with
                             tap 15 at 1.25 V, against 12 kohm. L of 0.6 um because
                             VGS reaches VDDA less a tap voltage
MNV             1/1          holds VREF at VSS in power-down
=============== ============ ==========================================================

All pass devices have one size, so every path of the tree is alike. At ss, 3.0 V and
-20 C a pass device on tap 15 sees a VGS of only 1.75 V with its body 1.25 V below
the source. 4/0.6 leaves about a third of the 12 kohm budget used there, which keeps
room for the wiring of the drawn tree. The junction areas come from the kit's own
calculation (1.36 um2 on each side of a pass device, read in one run).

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

Every figure below is from ``signoff sim signoff/blocks.toml trim_tree -j 2`` on
commit df57159, at all 15 corners of signoff/blocks.toml. The smallest and the largest
step were both 0.4484% of VREF at code 8 at every corner, and every code was
monotonic. The rows trim_tree_monotonic, trim_tree_step_share, trim_tree_resistance
and trim_tree_resistance_top are judged at every corner, and trim_tree_leakage at
fast and at the 85 C crossings. All were met.

====================== ============== =========== ============= ========== ============
Corner                 Step error (%) Tree (kohm) Tap 15 at     VREF at    Leakage (pA)
                                                  1.25 V (kohm) code 8 (V)
====================== ============== =========== ============= ========== ============
typical                0.0002         2.91        3.42          1.0096     0.03
slow                   0.0002         3.55        4.16          1.1017     0.006
fast                   0.0002         2.79        3.27          0.9196     1.84
ff_3v0_hot             0.0002         3.72        5.00          0.9196     1.84
sf_3v0_cold            0.0002         3.00        3.91          1.0035     0.006
sf_3v6_hot             0.0002         3.34        3.75          1.0196     0.56
fs_3v0_cold            0.0002         2.71        3.45          1.0035     0.006
fs_3v6_hot             0.0002         3.06        3.43          1.0196     1.20
ss_rwcs_hbcs           0.0002         3.55        4.16          1.1017     0.006
ss_rbcs_hwcs           0.0001         2.87        4.16          0.9053     0.005
ff_rwcs_hbcs           0.0002         3.09        3.27          1.1196     1.91
ff_rbcs_hwcs           0.0002         2.79        3.27          0.9196     1.84
fs_3v6_cold_rwcs_hbcs  0.0001         2.07        2.21          1.1017     0.007
ss_3v6_cold            0.0002         2.36        2.53          1.1017     0.006
sf_3v6_cold            0.0002         2.15        2.42          1.0035     0.006
====================== ============== =========== ============= ========== ============

The highest tree resistance is 5.00 kohm, at ff, 3.0 V and 85 C with tap 15 at
1.25 V, where the hot channel loses mobility. The most leakage onto VREF is 1.9 pA,
which moves VREF by well under a microvolt through the string.

VREF at code 8 in this bench is about 15% below the macro's 1.19 V. The bench's
4.4 uA is less than the macro's I0 plus Isq, about 5.2 uA at typical from the unit
below, and it does not follow the resistor corner as the core's I0 does. The step
share depends on neither.

At the corners the units match exactly, so the step error there is only the rppd
voltage coefficient. A run of 20 mismatch samples at typical, ``signoff sim
signoff/blocks.toml trim_tree --corner typical --samples 20 -j 2`` on the same
commit, gave step errors from -0.53% to +0.67% against the 2% of the plan, with every
sample monotonic and tree resistances from 2.90 to 2.93 kohm.

From the same typical run, one unit is 1.72 kohm. Code 15 puts 4.2 units more under
VREF than code 8, about 7.2 kohm. With the tree, code 15 adds about 10.6 kohm to the
output resistance at typical, and about 12.2 kohm with the highest tree resistance of
any corner, against the budget of about 23 kohm.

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
