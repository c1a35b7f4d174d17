Layout
======

gcr_core
--------

gcr_core is drawn by the Magic script layout/gcr_core.tcl from three unit maps, which are typed once at the top of the script and repeated below. The cell is 351.7 um wide and 273.6 um high (96,234 um2). The PMOS legs are at the top, the npn13G2 array is in the middle with the NMOS cascode and the VREF switch at its lower right, and the rppd rows are at the bottom. Every net that leaves a block runs on Metal3 to its own vertical Metal4 spine at the left edge, and each port is a Metal3 stub at the left edge of the cell.

.. image:: img/gcr_core_layout.png
   :width: 100%

You build the GDS and sign the cell off with these commands.

::

   make build/gds/gcr_core.gds
   signoff run signoff/gcr_core.toml -j 2

The first runs the script in Magic and then adds EXTBlock over the rppd bodies. The second runs DRC, LVS, extraction, the cell's own row and the planted fault.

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

The 392 rppd units of R1A, R1B, R2, R3 and R4 and 8 dummies stand in four rows of 100 units, at a pitch of 3 um across a row and 29 um between rows. Every unit is a separate 2 um by 13 um rppd with a dummy at each end of every row. The rows are interleaved in runs of one to four units. The lower two rows are the upper two turned by 180 degrees with R1A and R1B exchanged, so R2, R3 and R4 have their centroid at the centre of the row set. R1A and R1B hold an odd 121 units each, and their centroids lie 0.24 um apart across the rows and 0.03 um apart along them.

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

   XBBAARRAAB BRRAABBTTR RAABBRRBBA ARRPPAABBR RAABBRRAAT TBBRRAABBR RAABBPPRRA ABBRRAABBR RTTAABBRRA ABBRRAABBX
   XBBAARRAAB BRRAATTBBR RAABBRRPPA ABBRRAABBR RBBAARBHHK KKKRRAABBR RAAPPBBRRA ABBRRTTAAB BRRAABBRRT TAABBRRAAX
   XBBRRAABBT TRRAABBRRA ABBTTRRAAB BRRAAPPBBR RAABBRRQQQ QJJARBBAAR RAABBRRAAB BPPRRAABBR RAATTBBRRA ABBRRBBAAX
   XAABBRRAAB BRRAABBTTR RAABBRRAAB BRRPPAABBR RAABBRRAAT TBBRRAABBR RAABBPPRRB BAARRAABBR RTTAABBRRA ABBRRBBAAX

The script walks each string in serpentine order, left to right in the first and third rows and right to left in the others.

======= ==================================================
String  Order
======= ==================================================
R1A     na, the A units, the H pair, the Q quad, VSS
R1B     nb, the B units, the J pair, the K quad, VSS
R2      nb, the P units, q2
R3, R4  VREF, the R units, tap, the T units, VSS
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
O       output leg, 4 fingers      VREF
I       Ia leg, 1 finger           ia
T       2 Ia leg, 2 fingers        ia2
D       dummy, every pin on VDDA
======= ========================== ====================

::

   D A B M O T O M B A I A B M O T O M B A D

A Metal2 link joins each leg finger's drain to its cascode's source, and a Metal3 strap in the channel between the rows joins the links of one leg, because LVS merges parallel devices only with a common node. The leg gates and the cascode gates are joined by Metal3 buses across the rows. NWell ties run along a Metal1 rail above the legs and along a strip between the two rows, so every P+ area lies within 20 um of a tie. The power-down switch MPG stands at the left end of the leg row.

Ports
~~~~~

Every port is a labelled Metal3 stub at the left edge of the cell, from the bottom up in the order of the schematic. The Q2 node carries the label q2 on its Metal4 spine, so that testbenches can probe it on the extracted netlist.

======== ======================
Port     Height above the origin
======== ======================
VDDA     267.5 um
VSS      268.7 um
en       269.9 um
en_b     271.1 um
gate     272.3 um
casp     273.5 um
casn     274.7 um
na       275.9 um
nb       277.1 um
ia       278.3 um
ia2      279.5 um
iptat    280.7 um
tap      281.9 um
VREF     283.1 um
======== ======================

Schematic
~~~~~~~~~

The schematic of gcr_core carries the dummies of the layout, each with every pin on one supply (QD, RD, MDM and MDC), and no longer has the estimated wire loads Cw1 to Cw7, because extraction gives them. The Q2 node and the QC collector are labelled q2 and qc.

Results
~~~~~~~

The figures below are from ``signoff run signoff/gcr_core.toml -j 2``. The row ``delta_vbe_error`` runs benches/cells/core_delta_vbe.sp, which holds the leg gates and the cascode gates with sources through 10 kohm, sweeps the leg gates until na and nb balance as the op-amp would hold them, and compares V(na) minus V(q2) with kT/q ln 8 at the run's temperature. The plan expects kT/q ln 8 exactly. The schematic gives +1.4 to +3.3%, and the row allows 0 to +4.5%, which leaves at least 1.2% beside each of those figures. The same figures come from the schematic with ``signoff sim signoff/gcr_core.toml core_delta_vbe --corner typical,slow,fast --schematic``, because extraction adds only capacitance.

========================= ===================================
Check                     Result
========================= ===================================
DRC (kit's KLayout deck)  no violation
LVS                       635 devices and 14 ports match
gcr_core.area_um2         96,234 um2
gcr_core.wiring_fF        4,033 fF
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

tests/faults/core_LAYOUTSLIP.patch types the first Q1 unit of the npn map as Q2, so the drawn pair becomes 15:129. signoff applies it to a copy, rebuilds the GDS with ``make build/gds/gcr_core.gds``, and LVS catches it: XQ1[15] has 16 emitters in the schematic and 15 in the layout.
