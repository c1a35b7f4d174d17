Squarer and PD level shifter
============================

This note describes the two leaf cells gcr_squarer and gcr_pdshift and the block runs
that check them. The schematics in ``xschem/`` are written by ``xschem/gcr_squarer.py`` and
``xschem/gcr_pdshift.py``, and the testbenches are in ``benches/blocks/``. The
start-up also mirrors a quarter of IPTAT from the squarer's input diode M50,
through the iptat net, to tell a running core from a dead one.

Squarer design
--------------

gcr_squarer builds the IPTAT-squared current that cancels the T ln T bow of VBE. It
follows equations 4 to 13 of the section "Second-Order Temperature Compensated Bandgap
Reference Voltage Source" in the reference by Yu, Peng, Wang and Lv. The core's Ia
enters a stack of two diode-connected NMOS, M27 over M29, which sets the gate of M30 at
two gate-source voltages. M30 sits over the diode M28 at node x. A PMOS mirror, M50 to
M51, copies IPTAT into x, so M28 carries IPTAT more than M30. The sum of the M30
current and a copy of the M28 current flows out of the sum node, the core's 2 Ia flows
in, and the PMOS diode M53 supplies the difference Isq. M54 mirrors Isq with A = 1 to
the isq port through the cascode M55.

Every NMOS body is tied to VSS, and the sources of M27 and M30 sit about 0.7 V above
it. Without a correction this body effect pulls K_eff down to about 0.7 and raises the
temperature exponent of Isq to about 3. M27 is therefore 28/7 against 15/7 for M29
and M30, and M28 and its copy M40 are 25/7. These ratios were set from the
temperature run so that the exponent lands near 1.94.

The M30 current passes the cascode M42 and the M40 copy passes the cascodes M41 and
M45, so the sum node can follow VDDA without moving the loop. M41 takes its gate from
ia and keeps the M40 drain near x. M42 and M45 take their gates from casc, a node
about 0.4 V above ia made by M52 and the long diodes M43 and M44. M45 was added because
at ff and 85 C a single cascode with 2.3 V across it drew a drain current beyond its
channel current that grew with VDDA, which raised the supply sensitivity of isq to
7.5 nA/V.

Squarer ports
-------------

======= ========= =====================================================
Port    Direction Function
======= ========= =====================================================
VDDA    supply    3.0 to 3.6 V
VSS     ground    ground and substrate
en      input     high while running
en_b    input     high in power-down
ia      inout     Ia from the core, 1.3 uA, sits near 1.5 V
ia2     inout     2 Ia from the core, 2.6 uA, sits near VDDA - 0.8 V
iptat   inout     IPTAT sunk by the core's npn copy, sits near VDDA - 1.2 V
isq     output    A Isq into the R3/R4 tap, about 0.47 uA at 27 C
======= ========= =====================================================

Squarer in operation
--------------------

When the core runs, isq is about 0.34, 0.47 and 0.66 uA at -20, 27 and 85 C. If you
need another A, change the width of M54 and M55 together. The supply current of the
cell counts Ia, 2 Ia, the mirror branches and the casc bias. The IPTAT current through
M50 belongs to the core's budget and is left out of the budget figure below.

When en is low and en_b is high, M60 and M61 pull iptat and the sum node to VDDA and
M62 to M66 pull ia, the stack middle, x and the casc nodes to VSS. The core is off at
the same time, so the inputs carry no current and every path from VDDA to VSS passes
two off devices or one long-channel device.

PD level shifter design
-----------------------

gcr_pdshift turns PD, a 1.2 V logic input in the VDDD domain, into the enables en and
en_b at VDDA level. All devices are hv MOS. An inverter on VDDD, M1 and M2, makes
pd_inv. The latch has weak cross-coupled PMOS M3 and M4 (0.45/10) and strong NMOS
pull-downs M5 and M6 (8/0.5). M5 takes pd_inv and sets the running state, M6 takes PD
and sets power-down. Two inverters from each latch node drive en and en_b into 0.3 pF.

The VDDD presence sense is a chain of four long PMOS, M8, M9, M18 and M19, that pulls
off_node up with about 0.1 uA. While VDDD is present and PD is low, M5 holds off_node
low against it, and this is the only static current of the cell. When VDDD falls below
about 0.4 to 0.6 V, M5 lets go, off_node rises, and M7 pulls on_node down, so the
latch enters power-down whatever it held before. In power-down off_node is high and the
chain carries no current. The same chain sets power-down when VDDA ramps up with VDDD
at 0 V.

PD level shifter ports
----------------------

======= ========= ==========================================
Port    Direction Function
======= ========= ==========================================
VDDA    supply    3.0 to 3.6 V
VDDD    supply    1.08 to 1.32 V, logic supply of M1 only
VSS     ground    ground and substrate
PD      input     high powers the macro down
en      output    VDDA while running, 0 V in power-down
en_b    output    0 V while running, VDDA in power-down
======= ========= ==========================================

Block results
-------------

Every figure below was printed by the named testbench through ``scripts/blockrun.py``.
The crossings are the slow corner with ``--vdd 3.6 --vddd 1.08`` and, for sf,
``--process sf``.

================================ ================ =========== =========== ===========
Figure                           Testbench        typical     slow        fast
================================ ================ =========== =========== ===========
Isq at -20 C (nA)                squarer_temp     337.1       335.5       339.1
Isq at 27 C (nA)                 squarer_temp     470.5       468.1       473.2
Isq at 85 C (nA)                 squarer_temp     661.8       658.4       665.5
Exponent p of Isq against T      squarer_temp     1.944       1.943       1.943
Largest log-fit residual (%)     squarer_temp     0.14        0.13        0.15
K_eff at 27 C                    squarer_temp     1.223       1.217       1.230
Budget without IPTAT (uA)        squarer_supply   7.06        6.45        7.88
VDDA pin current (uA)            squarer_supply   9.06        8.14        10.26
Smallest saturation margin (V)   squarer_supply   0.192       0.176       0.211
isq change at 100 Hz (nA/V)      squarer_supply   0.87        0.68        1.96
Power-down current (nA)          squarer_supply   0.003       0.00003     0.26
Correct levels (0 or 1)          pdshift_toggle   1           1           1
Delay PD low to running (ns)     pdshift_toggle   16.8        19.2        16.2
Delay PD high to power-down (ns) pdshift_toggle   15.7        17.2        16.3
Slowest en edge, 10 to 90% (ns)  pdshift_toggle   1.9         2.1         1.9
Pull-down over latch PMOS        pdshift_toggle   82          44          120
Running current (nA)             pdshift_toggle   101.8       87.9        110.5
Power-down current (nA)          pdshift_toggle   0.002       0.00003     0.21
All four VDDD-lost cases (0/1)   pdshift_vddd     1           1           1
VDDD at which en drops (V)       pdshift_vddd     0.48        0.59        0.36
Cold ramp in power-down (0/1)    pdshift_ramp     1           1           1
Slow ramp, en follows (0/1)      pdshift_ramp     1           1           1
VDDA from which en follows (V)   pdshift_ramp     0.43        0.59        0.32
================================ ================ =========== =========== ===========

The squarer_sweep testbench sweeps IPTAT from 0.5 to 3 uA at the typical corner. It
gives Isq of 46, 131, 470 and 1023 nA at 0.5, 1, 2 and 3 uA, an exponent of 1.92 from
1.5 to 2.5 uA and 1.78 over the whole sweep. K_eff falls from 1.92 at 0.5 uA to 1.18 at
3 uA, because a small flat residue of the subtraction dominates at low IPTAT.

At the level-shifter crossings, ss and sf at -20 C with VDDA at 3.6 V and VDDD at
1.08 V, pdshift_toggle gives the following.

================================ =========== ===========
Figure                           ss, 3.6 V   sf, 3.6 V
================================ =========== ===========
Correct levels (0 or 1)          1           1
Delay PD low to running (ns)     16.4        14.3
Delay PD high to power-down (ns) 14.5        14.2
Slowest en edge, 10 to 90% (ns)  1.9         1.5
Pull-down over latch PMOS        30          33
Running current (nA)             135.1       149.5
Power-down current (nA)          0.00005     0.003
================================ =========== ===========

Runs not done
-------------

No mismatch runs, no layout and no extraction were done for either cell. The
saturation margin covers the signal devices of the squarer but the inversion
coefficient of the loop devices was not printed.
