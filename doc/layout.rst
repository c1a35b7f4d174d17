Layout
======

gcr_core
--------

gcr_core is drawn by the Magic script layout/gcr_core.tcl from three unit maps, which are typed once at the top of the script and repeated below. The cell is 351.7 um wide and 275.6 um high (96,937 um2). The PMOS legs are at the top, the npn13G2 array is in the middle with the NMOS cascode at its lower right, and the rppd rows are at the bottom. Every net that leaves a block runs on Metal3 to its own vertical Metal4 spine at the left edge, and each port is a Metal3 stub at the left edge of the cell.

.. image:: img/gcr_core_layout.png
   :width: 100%

You build the GDS and sign the cell off with these commands.

::

   make build/gds/gcr_core.gds
   signoff run signoff/gcr_core.toml -j 2

The first runs the script in Magic and then adds EXTBlock over the rppd bodies. The second runs DRC, LVS, extraction, the cell's own row and the planted fault.

The layout pictures on this page come from ``klayout -zz -r layout/layout_png.py``, which you run from the project's root after ``make layout``. It draws both cells with the kit's layer colours into doc/img.

npn13G2 array
~~~~~~~~~~~~~

Q1, Q2 and QC share one array of 12 by 18 units of the kit's npn13G2 cell at a pitch of 7.1 um by 7.6 um. The 10 by 16 active field is framed by a ring of 56 dummy units. Every active column holds exactly one Q1 and one QC unit, and the map is point-symmetric about the centre of the array, so Q1, Q2 and QC all have their centroid at that centre.

======= ============================================
Letter  Unit
======= ============================================
A       Q1, collector and base on na
B       Q2, collector and base on q2
C       QC, collector on qc and base on na
X       dummy, collector, base and emitter on VSS
======= ============================================

::

   X X X X X X X X X X X X X X X X X X
   X A B B B B B B C B B B B B C B B X
   X B B B C B A B B B C B A B B B B X
   X B A B B B B B B B B B B B B C B X
   X B B B B C B A B B B C B A B B B X
   X B B A B B B B B A B B B B B B C X
   X C B B B B B B A B B B B B A B B X
   X B B B A B C B B B A B C B B B B X
   X B C B B B B B B B B B B B B A B X
   X B B B B A B C B B B A B C B B B X
   X B B C B B B B B C B B B B B B A X
   X X X X X X X X X X X X X X X X X X

The emitters of each row are joined by a Metal2 bus that ends on a Metal2 VSS bar at each side of the array, and a substrate tie sits under both bars in every row. Each active column carries three Metal3 tracks, for na, q2 and qc. A unit reaches its track through Via1 and Via2 beside its collector or base contact. The na and q2 tracks end on Metal2 buses above the array, and the qc tracks end on a Metal2 bus below it, which runs to the source of the cascode MNC. In a dummy unit, Metal1 shorts the collector, base and emitter contacts.

Resistor rows
~~~~~~~~~~~~~

The 387 rppd units of R1A, R1B, R2, R3 and R4 and 13 dummies stand in four rows of 100 units, at a pitch of 3 um across a row and 29 um between rows. Every unit is a separate 2 um by 13 um rppd with a dummy at each end of every row. The rows are interleaved in runs of one to four units. The lower two rows are the upper two turned by 180 degrees with R1A and R1B exchanged, so R2 and R4 have their centroid at the centre of the row set. R1A and R1B hold an odd 121 units each, and their centroids lie 0.24 um apart across the rows and 0.03 um apart along them.

R3 has 105 units, five fewer than the rows were planned for, because the trim string above it now takes part of the output branch. Those five places hold dummies. Counting columns from 0 at the left, four of them form two pairs that are point-symmetric about the centre of the row set, at columns 25 and 74 of the first and fourth rows and at columns 74 and 25 of the second and third rows. The fifth sits in the second row at column 45, beside the centre, and is the one place where the lower rows differ from the upper rows turned. R3's centroid therefore lies 0.14 um from the centre across the rows and 0.13 um along them.

======= ====================================
Letter  Unit
======= ====================================
A       R1A, one of the 115 series units
H       R1AH, the two units in parallel
Q       R1AQ, the four units in parallel
B       R1B, one of the 115 series units
J       R1BH, the two units in parallel
K       R1BQ, the four units in parallel
P       R2
R       R3
T       R4
X       dummy, both heads on VSS
======= ====================================

::

   XBBAARRAAB BRRAABBTTR RAABBXRBBA ARRPPAABBR RAABBRRAAT TBBRRAABBR RAABBPPRRA ABBRRAABBR RTTAABBRRA ABBRRAABBX
   XBBAARRAAB BRRAATTBBR RAABBRRPPA ABBRRAABBR RBBAAXBHHK KKKRRAABBR RAAPPBBRRA ABBRXTTAAB BRRAABBRRT TAABBRRAAX
   XBBRRAABBT TRRAABBRRA ABBTTXRAAB BRRAAPPBBR RAABBRRQQQ QJJARBBAAR RAABBRRAAB BPPRRAABBR RAATTBBRRA ABBRRBBAAX
   XAABBRRAAB BRRAABBTTR RAABBRRAAB BRRPPAABBR RAABBRRAAT TBBRRAABBR RAABBPPRRB BAARXAABBR RTTAABBRRA ABBRRBBAAX

The script walks each string in serpentine order, left to right in the first and third rows and right to left in the others.

======= ==================================================
String  Order
======= ==================================================
R1A     na, the A units, the H pair, the Q quad, VSS
R1B     nb, the B units, the J pair, the K quad, VSS
R2      nb, the P units, q2
R3, R4  r3top, the R units, tap, the T units, VSS
======= ==================================================

Two neighbouring units of one string are joined by Metal1 between their heads. Every other link drops from a head on Metal2 to a Metal3 track of its letter in the channel above or below the row. A link to another row leaves the row at the edge where its letter ends and changes rows on a Metal2 slot beside the row set. Each row has a VSS track on both sides, nearest the units, which takes the dummies and the ends of the strings on VSS.

PMOS legs
~~~~~~~~~

The 19 leg fingers of 9/18 and a dummy at each end stand in one row. The 4.5/2 cascode fingers stand in a row below, each under its own leg finger. The pattern is symmetric about the single Ia finger, so every leg has its centroid there.

======= ========================== ====================
Letter  Leg                        Cascode drain
======= ========================== ====================
M       master, 4 fingers          gate
A       leg A, 4 fingers           na
B       leg B, 4 fingers           nb
O       output leg, 4 fingers      vtop
I       Ia leg, 1 finger           ia
T       2 Ia leg, 2 fingers        ia2
D       dummy, every pin on VDDA
======= ========================== ====================

::

   D A B M O T O M B A I A B M O T O M B A D

A Metal2 link joins each leg finger's drain to its cascode's source, and a Metal3 strap in the channel between the rows joins the links of one leg, because LVS merges parallel devices only with a common node. The leg gates and the cascode gates are joined by Metal3 buses across the rows. NWell ties run along a Metal1 rail above the legs and along a strip between the two rows, so every P+ area lies within 20 um of a tie. The power-down switch MPG stands at the left end of the leg row.

Ports
~~~~~

Every port is a labelled Metal3 stub at the left edge of the cell, from the bottom up in the order of the schematic. The output leg's cascode drain is the port vtop, where the squarer's Isq joins I0, and the top of R3 is the port r3top. The trim string of gcr_trim runs between the two outside the cell. The node tap between R3 and R4 keeps its Metal4 spine but has no port. The Q2 node carries the label q2 on its Metal4 spine, so that testbenches can probe it on the extracted netlist.

======== ======================
Port     Height above the origin
======== ======================
VDDA     267.5 um
VSS      268.7 um
en       269.9 um
gate     271.1 um
casp     272.3 um
casn     273.5 um
na       274.7 um
nb       275.9 um
ia       277.1 um
ia2      278.3 um
iptat    279.5 um
vtop     280.7 um
r3top    281.9 um
======== ======================

Schematic
~~~~~~~~~

The schematic of gcr_core carries the dummies of the layout, each with every pin on one supply (QD, RD, MDM and MDC), and no longer has the estimated wire loads Cw1 to Cw7, because extraction gives them. RD holds 13 units, the 8 at the row ends and the 5 that R3 gave up. The Q2 node and the QC collector are labelled q2 and qc. The VREF pull-down of power-down is no longer in gcr_core, because it moved with VREF into gcr_trim.

Results
~~~~~~~

The figures below are from ``signoff run signoff/gcr_core.toml -j 2`` of the layout in this commit. The row ``delta_vbe_error`` runs benches/cells/core_delta_vbe.sp, which holds the leg gates and the cascode gates with sources through 10 kohm, joins vtop to r3top through 16.8 kohm in place of the trim string, sweeps the leg gates until na and nb balance as the op-amp would hold them, and compares V(na) minus V(q2) with kT/q ln 8 at the run's temperature. The plan expects kT/q ln 8 exactly. The schematic gives +1.4 to +3.3%, and the row allows 0 to +4.5%, which leaves at least 1.2% beside each of those figures. The same figures come from the schematic with ``signoff sim signoff/gcr_core.toml core_delta_vbe --corner typical,slow,fast --schematic``, because extraction adds only capacitance.

========================= ===================================
Check                     Result
========================= ===================================
DRC (kit's KLayout deck)  no violation
LVS                       634 devices and 13 ports match
gcr_core.area_um2         96,937 um2
gcr_core.wiring_fF        3,896 fF
========================= ===================================

======== ======== ========== ========== =========== ============
Corner   V(na)    Leg I0     kT/q ln 8  Delta VBE   Error
======== ======== ========== ========== =========== ============
typical  0.6103 V 5.08 uA    53.78 mV   55.00 mV    +2.26%
slow     0.6848 V 4.70 uA    45.36 mV   46.02 mV    +1.44%
fast     0.5171 V 5.51 uA    64.18 mV   66.28 mV    +3.27%
======== ======== ========== ========== =========== ============

The pair gives a little more than kT/q ln 8 at every corner, by 1.4 to 3.3%. The schematic gives the same figures, so the excess is not a layout effect.

Planted fault
~~~~~~~~~~~~~

tests/faults/q1_unit_drawn_as_q2.patch types the first Q1 unit of the npn map as Q2, so the drawn pair becomes 15:129. signoff applies it to a copy, rebuilds the GDS with ``make build/gds/gcr_core.gds``, and LVS catches it: XQ1[15] has 16 emitters in the schematic and 15 in the layout.

gcr_squarer
-----------

gcr_squarer is drawn by ``layout/gcr_squarer.tcl`` in Magic from the kit's
sg13_hv_nmos and sg13_hv_pmos generators, one device or one unit finger per
instance. The four translinear loop devices and M40 are unit fingers of 2.5/7 um
in one common-centroid array. The map below is the one at the top of the script,
with the top row first.

::

    d d d d d d d d d d d
    d D A E B D C E A D d
    d C E A D B E A D C d
    d d B E A A A E B d d
    d C D A E B D A E C d
    d D A E C D B E A D d
    d d d d d d d d d d d

====== ======= ===== =====================================
Letter Device  Units Terminals (source, gate, drain)
====== ======= ===== =====================================
A      M27     11    stack_mid, ia, ia
B      M29     6     VSS, stack_mid, stack_mid
C      M30     6     x, ia, drain30
D      M28     10    VSS, x, x
E      M40     10    VSS, x, copy_drain
d      dummy   34    every terminal on VSS
====== ======= ===== =====================================

The inner 5 by 9 units are point symmetric about the centre unit, which belongs to
M27, so the centroid of every device lies at the centre of the array. M40 shares the
array with M28, because it copies M28's current and must track its threshold and
its gradient. The two dummies at the ends of the middle row and the ring around
the inner units give every active finger the same neighbours on each side. The
schematic holds the 34 dummies as the bus instance MDN[33:0].

Above the array, one row holds the power-down switches M62 to M66, the cascodes M42,
M45 and M41 and the long bias diodes M43, M44 and M57. The PMOS rows above it share
one NWell. The first holds M50 and M51 side by side with an 8/14 dummy at each
end, then M52, M60 and M61. Above it, one column of 15 rows holds the output
mirror, whose 11 fingers of M53 and 2 of M54 are 1/50 um units, so that its ratio
A = 2/11 is a count of units. Each unit is 52 um wide, so a row of two would make
the cell wider than the NMOS array, and three rows of five or five rows of three
would make it wider still. The map below is the one in the script, written with
the top row first from left to right.

::

    d A A B A A A A A A A B A A d

====== ======= ===== =====================================
Letter Device  Units Terminals (source, gate, drain)
====== ======= ===== =====================================
A      M53     11    VDDA, ia2, ia2
B      M54     2     VDDA, ia2, out_top
d      dummy   2     every terminal on VDDA
====== ======= ===== =====================================

The column is symmetric about its centre row, which belongs to M53, and its rows
are stepped at one pitch, so M53 and M54 share their centroid. The two M54 units
sit four rows from the centre, where their mean square distance from the centre
comes closest to that of the M53 units, so that a curved gradient also moves both
devices alike. Each M54 unit has an M53 unit above and below it, and a dummy ends
the column at the top and at the bottom. Every unit spans the same 50 um of the
width, so a gradient across the column moves all of them alike. The top row holds
M56 and the cascode M55. The four PMOS dummies are MDP1[1:0], of 8/14, and
MDP2[1:0], of 1/50, in the schematic, with every terminal on VDDA.

Every row has a channel above it. The channel carries a tie strip, which is a
substrate tie above an NMOS row and an NWell tie above a PMOS row, and one Metal3
track for each net of the row. Each source, drain and gate rises on Metal2 to its
track. The tracks end on Metal2 spines at the left edge, one for each net, and the
eight ports are labelled on their spines at the bottom edge of the cell. Every N+
area lies within 11.5 um of a substrate tie, as ``make rules`` measures, and every
P+ area in the NWell within about 20 um of an NWell tie. Each row of the output
mirror carries its own NWell tie strip.

Build and check the cell with these commands.

::

    make build/gds/gcr_squarer.gds
    signoff run signoff/gcr_squarer.toml -j 2

.. image:: img/gcr_squarer_layout.png
   :width: 300

Results
~~~~~~~

The figures below come from ``signoff run signoff/gcr_squarer.toml -j 2`` on the
layout of this commit. The cell grew from 163.5 to 220.3 um in height when the
output mirror became one column of 15 units of 1/50 in place of five rows of three
units of 2/20. Its width did not change.

=================================== ==========================================
Check                               Result
=================================== ==========================================
Cell size                           108.2 by 220.3 um
Area (gcr_squarer.area_um2)         23836 um2
DRC, KLayout deck of the kit        no violation
LVS, Magic and netgen               63 devices and 8 ports match
Wiring capacitance (wiring_fF)      1240 fF, capacitance only
=================================== ==========================================

The row squarer_cell_ratio of signoff/gcr_squarer.toml runs the testbench
``benches/cells/squarer_ratio.sp`` on the cell alone at 27 C. It feeds ia with
1.3 uA and ia2 with 2.6 uA from sources of 1 Gohm, as a cascoded leg gives, sinks
the 2.0 uA of IPTAT through 1 Gohm, holds en and en_b through 1 kohm and loads isq
with 1.21 V behind 258 kohm, about the level of vtop and the resistance of the
output branch below it. The row judges the loop, whose K_eff is defined with
A = 1, so the testbench divides the current at isq by the drawn 2/11 before it
prints K_eff = 8 Ia Isq / IPTAT^2, beside both currents. The limit of 1.1 to 1.4
is that of the block row squarer_k_eff. The schematic column comes from
``signoff sim signoff/gcr_squarer.toml squarer_ratio --corner typical,slow,fast
--schematic -j 2``.

======== ================ ================ ============ ================
Corner   K_eff, extracted K_eff, schematic Isq at isq   Isq at A = 1
======== ================ ================ ============ ================
typical  1.2498           1.2498           87.5 nA      481.1 nA
slow     1.2405           1.2405           86.8 nA      477.4 nA
fast     1.2595           1.2595           88.1 nA      484.8 nA
======== ================ ================ ============ ================

The extraction adds capacitance only, so the DC figures of the extracted netlist
equal those of the schematic. On the layout of 2/20 units the same row gave 1.2508,
1.2414 and 1.2606, so the units of 1/50 move K_eff by under 0.1%. At typical,
K_eff lies 0.5% above the 1.243 of the block testbench squarer_temp from
``signoff sim signoff/blocks.toml squarer_temp --corner typical``, which refers
its Isq to A = 1 the same way. The source resistances add about 1.8 nA to Ia but
only about 1.1 nA to 2 Ia, and Isq is the difference of the loop currents and
2 Ia.

Whole macro on the extracted cells
----------------------------------

The figures in this section are of the layout before gcr_core took its output out at vtop. The whole-macro configuration runs again on the extracted cells once the assembly gives gcr_core its new ports and adds gcr_trim.

signoff/gavcurveref.toml gives gcr_core and gcr_squarer their layout keys, so every whole-macro testbench simulates the netlists that Magic extracts from build/gds in the same run, with capacitance only, and the other four blocks as schematics. A run fails when either GDS is missing. signoff labels such mixed runs "on the schematic" in its table, because four blocks are still schematics, but the run folders show both drawn cells as "extracted by Magic".

The table sets the figures that extraction moves beside those of the schematics. The extracted figures come from the clean pass of ``signoff run signoff/gavcurveref.toml --only faults -j 3``, which runs every row as a full sign-off does. The schematic figures come from ``signoff sim signoff/gavcurveref.toml BENCH --corner CORNER --schematic -j 1``, one testbench at one corner at a time. The schematics of the drawn cells no longer carry estimated wire loads, so the schematic column is the circuit without the wiring of gcr_core and gcr_squarer.

============================ ======== =========== =========== ===========
Figure                       Corner   Schematic   Extracted   Change
============================ ======== =========== =========== ===========
VREF at 27 C                 typical  1.187713 V  1.187712 V  -0.001 mV
VREF at 27 C                 slow     1.193383 V  1.193381 V  -0.002 mV
VREF at 27 C                 fast     1.184290 V  1.184289 V  -0.001 mV
Box TC, -20 to 85 C          typical  0.535 ppm/C 0.533 ppm/C -0.002
PSRR at 100 Hz, 3.0 V        typical  77.28 dB    76.93 dB    -0.35 dB
PSRR at 100 Hz, 3.0 V        slow     77.60 dB    77.20 dB    -0.41 dB
PSRR at 100 Hz, 3.0 V        fast     76.34 dB    76.09 dB    -0.24 dB
Wake to 0.5%                 typical  13.71 us    13.80 us    +0.09 us
Wake to 0.5%                 slow     16.61 us    16.70 us    +0.09 us
Wake to 0.5%                 fast     13.30 us    13.36 us    +0.06 us
Loop phase margin            typical  62.90 deg   62.66 deg   -0.24 deg
Loop phase margin            slow     66.89 deg   66.69 deg   -0.20 deg
Loop phase margin            fast     57.68 deg   57.44 deg   -0.24 deg
============================ ======== =========== =========== ===========

The DC figures do not move, because extraction adds capacitance only. The 4.0 pF of wiring in gcr_core and the 1.0 pF in gcr_squarer of that layout load the leg gates, the diode nodes and the squarer's inputs, which costs a few tenths of a dB of supply rejection and adds under 0.1 us to the wake time. ``make pex`` prints the same comparison for vref_temp and psrr at typical.

Mismatch on the extracted cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

All 40 fixed seeds of the mismatch row still land within 3% of the typical VREF on the extracted cells, but their VREF sigma at slow, 3.0 V, -20 C rose from 7.68 mV on the schematics to 9.42 mV, above the 8 mV of the project's own row mismatch_sigma. The extracted netlist holds a separate device for every finger and every unit, so each seed draws a new set of mismatches for gcr_core and gcr_squarer, and the two sets of 40 samples share little (the correlation of their VREF values is 0.26). To tell a real change from chance, the same bench ran with 120 seeds on both netlists, with ``signoff sim signoff/gavcurveref.toml mismatch --corner slow --samples 120 --at vdd=3.0 -j 3`` and the same with ``--schematic``.

============= ============= =============== =============
Netlist       Seeds 1 to 40 Seeds 41 to 120 All 120 seeds
============= ============= =============== =============
Schematic     7.68 mV       7.51 mV         7.55 mV
Extracted     9.42 mV       8.21 mV         8.64 mV
============= ============= =============== =============

The ratio of the two variances over 120 seeds is 1.31, below the 1.43 at which an F test at 5% would call them different, so 120 seeds do not show that extraction widens the spread. With the first op-amp the 40 seeds of the row missed its 8 mV on the extracted cells. The largest shares of the sigma were the delta-VBE of the npn13G2 pair (4.5 mV) and the op-amp offset (2.7 mV).

The redrawn op-amp weighs its offset less, because its load adds a third of the pair's transconductance, and its share fell to 2.45 mV (opamp_offset, 40 seeds at slow). With it the same bench gave 7.42 mV over the 40 seeds, and 7.30 mV in the CI sign-off of 0ff851b with the trim. The figure moves with the draw as well as with the design. Every change to the netlists reorders the devices, so the same seeds draw new mismatches, and intermediate versions of the op-amp gave 7.25 and 9.01 mV. Over 40 seeds a sigma is known to about 11%, and the row's 8 mV lies close to the true spread, so the row is met today with little margin.

Rule measurements
-----------------

The PDK's DRC deck runs in the sign-off. Besides it, the specification asks for two of the kit's rules to be measured by a script of the project's own, and ``make rules`` runs that script on build/gds/gcr_core.gds and build/gds/gcr_squarer.gds. You can also run it on any GDS file with ``python3 -m gavcurveref.rules GDS [GDS ...]``. It takes the one top cell of each file, or the cell named like the file when there are several, flattens it and prints one line per rule and file, such as ``gcr_core LU.b: 0 violations (worst distance 3.00 um)``. The last line is ``rules: PASS`` or ``rules: FAIL``. Any violation makes the script exit with an error, and so does a file that cannot be measured because it is missing, empty or unreadable, has several top cells and none named like the file, or has no Activ or no metal at all.

On the layouts in this commit ``make rules`` ends with ``rules: PASS``. The worst LU.b distance is 5.69 um in gcr_core and 11.49 um in gcr_squarer, and no spacing rule has a violation.

The rule names are those of the kit's DRC deck, and the limits are the specification's.

====== ===================== ====================================================== ===============================
Rule   Layer                 Applies to                                             Limit
====== ===================== ====================================================== ===============================
LU.b   Activ outside NWell   every part of an N+ area                               within 20 um of a substrate tie
M1.e   Metal1                space beside a line wider than 0.3 um, run above 1 um  at least 0.22 um
M1.f   Metal1                space beside a line wider than 10 um, run above 10 um  at least 0.6 um
Mn.e   Metal2 to Metal5      space beside a line wider than 0.39 um, run above 1 um at least 0.24 um
Mn.f   Metal2 to Metal5      space beside a line wider than 10 um, run above 10 um  at least 0.6 um
TM2.bR TopMetal2 outside IND space beside a line wider than 5 um, run above 50 um   at least 5 um
====== ===================== ====================================================== ===============================

For LU.b an N+ area is Activ covered neither by pSD nor by nSD block, and a substrate tie is Activ under pSD. Both are taken outside NWell, PWell block and the border of DigiSub, which is how the common derivations of the kit's deck define them. In an npn13G2 the emitter is drawn on the Activ mask layer under nSD block, so it is not N+. The collector strip inside the tie ring is N+ and is measured like any other area, and the TRANS marker exempts nothing. The script grows the ties by a polygon disk that lies inside the 20 um circle to within 5 nm, so a distance is never understated, and it reports every N+ area that has a part left outside. A long strip therefore fails when its far end is out of reach, even if its near end is beside a tie. This is stricter than the kit's deck, which flags only the N+ areas that do not touch the grown ties at all. The worst distance is found by bisection to 1 nm.

For the spacing rules the script opens each metal layer by half the rule's width, which leaves only the parts wider than it, and measures the projected space from every metal edge to those parts wherever the parallel run is longer than the rule's. The check runs without shielding, because the edge of a wide part lies on the edge of its own line, and with shielding that edge hides the gap between two wide lines. Only the drawing datatype of each metal counts, as in the kit's deck. TM2.bR is one of the kit's recommended rules, and like the deck the script leaves lines under the inductor marker (IND) out of the wide lines.

tests/test_rules.py builds a small GDS from each text case in tests/cases/rules and checks the count of every rule, the worst distance and the exit code. The cases break each rule by 0.01 um or, for LU.b, by 0.5 um, and pass it by the same amount. Further cases cover exempt narrow lines, short runs, an npn13G2 unit, N+ inside and half outside an NWell, and files that cannot be measured. One test measures a 3 by 3 array of the kit's own npn13G2 cells beside an nmosHV and a ptap1.
