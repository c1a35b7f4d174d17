Layout
======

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
end, then M52, M60 and M61. The second holds M53 and M54 side by side with a 4/20
dummy at each end, then the cascode M55. The top row holds M56. The four PMOS
dummies are MDP1[1:0] and MDP2[1:0] in the schematic, with every terminal on VDDA.

Every row has a channel above it. The channel carries a tie strip, which is a
substrate tie above an NMOS row and an NWell tie above a PMOS row, and one Metal3
track for each net of the row. Each source, drain and gate rises on Metal2 to its
track. The tracks end on Metal2 spines at the left edge, one for each net, and the
eight ports are labelled on their spines at the bottom edge of the cell. Every N+
area lies within about 10 um of a substrate tie, and every P+ area in the NWell
within about 20 um of an NWell tie.

Build and check the cell with these commands.

::

    make build/gds/gcr_squarer.gds
    signoff run signoff/gcr_squarer.toml -j 2

.. image:: img/gcr_squarer_layout.png
   :width: 600

Results
~~~~~~~

The figures below come from ``signoff run signoff/gcr_squarer.toml -j 2``.

=================================== ==========================================
Check                               Result
=================================== ==========================================
Cell size                           109.8 by 135.3 um
Area (gcr_squarer.area_um2)         14851 um2
DRC, KLayout deck of the kit        no violation
LVS, Magic and netgen               63 devices and 8 ports match
Wiring capacitance (wiring_fF)      988 fF, capacitance only
=================================== ==========================================

The row squarer_cell_ratio of signoff/gcr_squarer.toml runs the testbench
``benches/cells/squarer_ratio.sp`` on the cell alone at 27 C. It feeds ia with
1.3 uA and ia2 with 2.6 uA from sources of 1 Gohm, as a cascoded leg gives, sinks
the 2.0 uA of IPTAT through 1 Gohm, holds en and en_b through 1 kohm and loads isq
with 0.21 V behind 44.5 kohm, about the tap's level and R4. It prints
K_eff = 8 Ia Isq / IPTAT^2 from the currents that the ports carry, beside Isq. The
limit of 1.1 to 1.4 is that of the block row squarer_k_eff.

======== ================ ================ ==========
Corner   K_eff, extracted K_eff, schematic Isq (nA)
======== ================ ================ ==========
typical  1.2493           1.2493           480.8
slow     1.2399           1.2399           477.2
fast     1.2591           1.2591           484.6
======== ================ ================ ==========

The extraction adds capacitance only, so the DC figures of the extracted netlist
equal those of the schematic. K_eff lies 0.5% above that of the block testbench
squarer_temp (1.243 at typical), because the source resistances add about 1.8 nA
to Ia but only about 1.1 nA to 2 Ia, and Isq is the difference of the loop
currents and 2 Ia. With 200 Mohm sources the same effect gave 1.276.

Rule measurements
-----------------

The PDK's DRC deck runs in the sign-off. Besides it, the specification asks for two of the kit's rules to be measured by a script of the project's own, and ``make rules`` runs that script on build/gds/gcr_core.gds and build/gds/gcr_squarer.gds. You can also run it on any GDS file with ``python3 -m gavcurveref.rules GDS [GDS ...]``. It takes the one top cell of each file, or the cell named like the file when there are several, flattens it and prints one line per rule and file, such as ``gcr_core LU.b: 0 violations (worst distance 3.00 um)``. The last line is ``rules: PASS`` or ``rules: FAIL``. Any violation makes the script exit with an error, and so does a file that cannot be measured because it is missing, empty or unreadable, has several top cells and none named like the file, or has no Activ or no metal at all.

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
