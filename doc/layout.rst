Layout
======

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
