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
