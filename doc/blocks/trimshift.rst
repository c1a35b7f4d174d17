Trim bit level shifter
======================

Design
------

gcr_trimshift carries one bit of TRIM[3:0] from the VDDD logic domain to VDDA level,
where its complementary outputs t and t_b drive the gates of the pass devices in
gcr_trim. The macro has four instances, one for each bit. While en is high, t follows
in and t_b is its complement. While en is low, both outputs are low, so every pass
device of the trim tree is off and no pass gate sees the rail against the grounded
string, which is finding 20 of the plan review.

The cell has no VDDD presence sense. gcr_pdshift already holds en low while VDDD is
absent, so the trim shifter only has to obey en. A copy of gcr_pdshift for each bit
drew about 110 nA at fast with its input low, which is finding 17 of the plan review,
and this cell draws leakage alone in every state.

The input inverter MI1 and MI2 runs from VDDD and makes in_b. The latch has weak
cross-coupled PMOS MP1 and MP2 with NMOS pull-downs MN1 on q_b, driven by in, and MN2
on q, driven by in_b, so q follows in at VDDA level. Two NOR gates form the outputs,
t = NOR(q_b, en_b) and t_b = NOR(q, en_b). While en_b is high, MN4 and MN6 hold both
outputs low and MP3 and MP5 cut their pull-ups, whatever the latch holds. Every gate
in the cell swings from rail to rail of its own domain, so no device is left half on
and neither level of in draws static current.

The latch follows in while en is low as well. gcr_trimctl changes the code only while
PD is high, so the latch already holds the new code when en rises, and the outputs
then rise with the en edge of 20 to 80 ns and show no glitch of the old code. A
latch that was frozen while en is low would flip only after en had risen. This form
uses en_b alone, and the en pin is left unconnected inside the cell, so that all
four instances take the same enable pair as every other block.

The pull-downs are sized at the level shifter budget of the plan, at ss and sf,
-20 C, VDDA 3.6 V and VDDD 1.08 V, where the latch PMOS are strongest against a
1.08 V gate drive. MN1 there carries 8.6 times the current of MP1 at half rail,
against 2 times needed. Every NMOS body is at VSS and every PMOS body at VDDA, except
MI1, whose body is at VDDD. Like gcr_pdshift, the latch and the NOR gates see the full
VDDA of up to 3.6 V by design.

=============== ============ ==================================================
Device          W/L (um)     Reason
=============== ============ ==================================================
MI1             2/0.5        lifts in_b, the MN2 gate, from 1.08 V at ss
MI2             1/0.5        drives the MN2 gate only
MN1, MN2        4/0.5        set the latch from 1.08 V, 8.6 times MP1 at worst
MP1, MP2        0.45/5       weak latch pull-ups
MP3 to MP6      2/0.5        two in series, output edges of about 2 ns
MN3, MN5        1/0.5        output fall as fast as the PMOS pair rises
MN4, MN6        1/0.5        hold t and t_b low while en_b is high
Cw1             5 fF         trim bit route from the pin
Cw2, Cw3        5 fF         output route inside the cell
=============== ============ ==================================================

The route from the cell to gcr_trim is part of the testbench load. Each output there
drives 80 fF, which stands for the gates of eight pass devices (60 fF) and 20 fF of
route.

Ports
-----

======= ========= =====================================================
Port    Direction Function
======= ========= =====================================================
VDDA    supply    3.0 to 3.6 V
VDDD    supply    1.08 to 1.32 V, input inverter only
VSS     ground    ground and substrate
en      input     enable from gcr_pdshift, high while running, unused
en_b    input     complement of en, high holds t and t_b low
in      input     one trim bit at VDDD level
t       output    in at VDDA level while en is high, else low
t_b     output    complement of in while en is high, else low
======= ========= =====================================================

The subcircuit line is

    .subckt gcr_trimshift VDDA VDDD VSS en en_b in t t_b

Testbench
---------

trimshift_toggle drives en and en_b from a real gcr_pdshift with 0.3 pF on each
enable, so en has the edges of the macro. PD and in come from 1 kohm sources with
1 ns edges. The run passes through ten states of 5 to 10 us each. The first two have
en low with in low and then high. States 3 to 5 have en high while in falls and
rises again. States 6 and 7 have en low with in high and low. VDDD then falls to
0 V, and states 8 to 10 have in low, high and low again. The currents of VDDA and
VDDD of the trim shifter alone pass through 0 V sources, so the current of
gcr_pdshift is not counted.

The testbench prints these figures. A measure that fails stops the run before any
figure is printed.

=============== =====================================================================
Figure          Meaning
=============== =====================================================================
levels_ok       1 when both outputs are within 10% of the right rail in all ten states
i_static_na     largest current of VDDA and VDDD together, averaged over the last 1.9 to
                2.9 us of each state
pull_ratio      MN1 current over MP1 current at half rail, on the cell's sizes
delay_ns        in at half VDDD to t or t_b at half VDDA, worst of four edges
edge_ns         10 to 90% edge of t or t_b on the same in edges, worst of four
=============== =====================================================================

Results
-------

The figures below come from the schematic with junction areas and the estimated wire
loads, in the run ``signoff sim signoff/blocks.toml trimshift_toggle -j 2``. The rows
trimshift_levels (at least 1) and trimshift_pull_ratio (at least 2) are judged at
every corner, and trimshift_static (at most 5 nA) at typical, slow and fast. All
three are met at every corner where they are judged.

======================= ========= ============= ========== ======== =======
Corner                  levels_ok i_static (nA) pull_ratio delay    edge
                                                           (ns)     (ns)
======================= ========= ============= ========== ======== =======
typical                 1         0.0084        21.8       6.80     2.19
slow                    1         0.0062        12.5       8.23     2.10
fast                    1         0.126         30.5       6.30     2.42
ff_3v0_hot              1         0.095         22.4       8.17     2.77
sf_3v0_cold             1         0.0058        13.2       7.21     1.99
sf_3v6_hot              1         0.053         10.6       7.64     2.48
fs_3v0_cold             1         0.0059        19.9       7.20     2.01
fs_3v6_hot              1         0.041         15.2       7.45     2.49
ss_rwcs_hbcs            1         0.0062        12.5       8.23     2.10
ss_rbcs_hwcs            1         0.0062        12.5       8.23     2.10
ff_rwcs_hbcs            1         0.125         15.6       6.80     2.42
ff_rbcs_hwcs            1         0.125         15.6       6.80     2.42
fs_3v6_cold_rwcs_hbcs   1         0.0056        13.7       6.05     1.79
ss_3v6_cold             1         0.0058        8.64       7.00     1.90
sf_3v6_cold             1         0.0065        9.23       6.12     1.82
======================= ========= ============= ========== ======== =======

The largest static current is 0.126 nA at fast, under the 1 nA aim for leakage. The
weakest pull-down is at ss_3v6_cold, 8.6 times the latch PMOS. The slowest in edge
reaches an output in 8.2 ns, at slow, where in falls and MP1 has to lift q_b before t
can fall.

Design failures
---------------

A filtered supply for the output pull-ups was tried to keep VDDA ripple off the pass
gates of gcr_trim, and it is not kept. The sources of MP3 and MP5 went to an internal
node that a long PMOS with its gate at VSS tied to VDDA and a 50 by 50 um cap_cmim
(3.7 pF) held to VSS. The PMOS bodies stayed at VDDA. The node sat at VDDA at DC and
drew no current once t and t_b had settled. Each attempt was judged with
``signoff sim signoff/gavcurveref.toml psrr --corner CORNER`` and the second also with
``signoff sim signoff/blocks.toml trimshift_toggle -j 2 --out build/trimshift``.

================= ================== ================= ======================
Filter PMOS       PSRR 100 kHz (dB)  PSRR 100 kHz (dB) trimshift_static (nA)
                  typical            slow, fast        typical, slow, fast
================= ================== ================= ======================
0.45/100          33.6               32.2, 35.7        not run
0.3/100           33.7               32.4, not run     88.8, 63.0, 114.9
================= ================== ================= ======================

The filter brought the 100 kHz rejection back within 0.6 dB of its level before the
tree at typical and slow, but trimshift_static rose from 0.13 nA to 114.9 nA against
5 nA. The row averages the supply current 3 to 4.9 us after each state change, and
the filter node then still recharges through the PMOS with a time constant of about
12.5 us. The charge drawn from the filter capacitor at an edge is the line charge of
about 0.3 pC and the crossover current of the NOR gates while en_b and q_b pass
through mid-rail, about 1.5 pC at PD entry with the 20 to 80 ns enable edges. The
repayment current is that charge over the time constant, so a filter pole low enough
to help at 100 kHz keeps it far above 5 nA for tens of microseconds. A filter that
passes the row needs the line charge to come from VDDA directly and no crossover
current through the filter node, which needs a self-timed boost of each line and
break-before-make drive. The cell therefore keeps its first form, and the supply
rejection is improved in gcr_trim by halving the pass devices instead (Trim string
and tap tree, section Design).

Results in the macro
--------------------

The cell is in the assembly with the 2/0.6 pass devices of gcr_trim as its load. The
figures below are whole-macro runs with the extracted core and squarer.

======================================= ========= ========= ========= ======================================================================
Figure                                  Typical   Slow      Fast      Command
======================================= ========= ========= ========= ======================================================================
wake to 0.5%, settle_us                 10.08 us  13.24 us            ``signoff sim signoff/gavcurveref.toml wake --corner CORNER --out build/wake_CORNER``
power-down current, ipd_na                                  3.74 nA   ``signoff sim signoff/gavcurveref.toml supply --corner fast --out build/supply_fast``
power-down current at code 0                                3.73 nA   the same run
power-down current at code 15                               3.76 nA   the same run
VREF after the supply ramps, vref_v     1.1858 V                      ``signoff sim signoff/blocks.toml power_up --corner typical --out build/power_up_typical``
======================================= ========= ========= ========= ======================================================================

The trimshift_toggle run of the kept cell, ``signoff sim signoff/blocks.toml
trimshift_toggle -j 1 --out build/trimshift``, gave the figures of the Results table
above again, with a largest static current of 0.126 nA at fast and the weakest pull
ratio of 8.64 at ss_3v6_cold.

Stress
------

The cell's devices are in the stress run's group of rail devices, beside those of
gcr_pdshift, because they switch between VSS and VDDA by design. The stress run of
signoff/blocks.toml covers them at fast and at ss, 3.6 V, -20 C in every CI run.
