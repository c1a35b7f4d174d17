Squarer, start-up and PD level shifter
======================================

gcr_squarer, gcr_startup and gcr_pdshift are drawn by hand in ``xschem/`` and are
checked by the testbenches in ``benches/blocks/``, which run through
``signoff sim signoff/blocks.toml BENCH --corner NAME``. Every figure below names its
testbench and corner and comes from the schematics with junction areas. The
gcr_startup and gcr_pdshift schematics carry estimated wire loads. gcr_squarer is
drawn, so its schematic has none, and its extracted capacitance is in doc/layout.rst.

Squarer design
--------------

gcr_squarer makes the IPTAT-squared current that cancels the T ln T bow of VBE. It
follows equations 4 to 13 of section 3 of the first reference, "Design of an All-CMOS
Second-Order Temperature Compensated Bandgap Reference". The core's Ia enters the
diode stack M27 over M29, which sets the gate of M30 at two gate-source voltages. M30
sits over the diode M28 at node x, and M51 copies IPTAT from the input diode M50 into
x, so M28 carries IPTAT more than M30. The M30 current and the M40 copy of M28 flow
out of the sum node ia2, the core's 2 Ia flows in, and the PMOS diode M53 supplies
the difference, IPTAT^2/(8 Ia) times the loop's K. M54 mirrors 2/11 of it into the
isq port through the cascode M55, so A = 2/11, near R4/(R3+R4). The isq port is tied
to vtop, the top of the output branch, where the core's I0 enters as well, so Isq runs
down the trim string and R3+R4 with I0. M53 and M54 are 11 and 2 unit fingers of 1/50,
whose W/L keeps M53's VSG near that of the former single 4/20 diode, because a lower
ia2 level would take the core's 2 Ia cascode out of saturation.

The four loop devices and M40 are whole numbers of one 2.5/7 um finger, so that the
layout can draw them as a common-centroid quad with dummies. Every NMOS body is at VSS
and the sources of M27 and M30 sit about 0.7 V above it. M27 has 11 fingers against 6
of M29 and M30, and M28 and M40 have 10, which offsets that body effect and keeps the
exponent of Isq near 1.9.

M42 and M45 cascode the loop outputs with their gates at casc, about 0.4 V above ia,
made by M52 and the long diodes M43 and M44. M53 and M54 are 4/20 so that M53 drops
about 1.1 V and keeps ia2 low enough for the core's 2 Ia cascode (XMI2C) to stay
saturated at 3.0 V. M55 takes its gate from outbias, which the long diode M56 sets
about 1.6 V under VDDA with a tenth of IPTAT copied by M57 from M44, so M54 keeps about
0.4 V of saturation margin.

=============== ============ ==================================================
Device          W/L (um)     Reason
=============== ============ ==================================================
M27             11 x 2.5/7   1.83 times M29, offsets its body effect
M29, M30        6 x 2.5/7    inversion coefficient near 5 at Ia, 105 um2 each
M28, M40        10 x 2.5/7   1.67 times M30, offsets its body effect
M50, M51        8/14         IPTAT input and copy, 112 um2
M53, M54        4/20         VSG near 1.1 V, A = 1
M55             20/2         cascode, keeps M54 under 3.3 V
M56             0.5/40       sets outbias about 1.6 V under VDDA
M57             1/20         copy of M44, IPTAT/10
=============== ============ ==================================================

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
ia2     inout     2 Ia from the core, 2.6 uA, sits near VDDA - 1.1 V
iptat   inout     IPTAT sunk by the core's npn copy, sits near VDDA - 1.2 V
isq     output    A Isq into vtop, about 80 nA at 27 C
======= ========= =====================================================

When en is low and en_b is high, M60 and M61 pull iptat and ia2 to VDDA and M62 to
M66 pull ia, the stack middle, x, casc and casc_mid to VSS. M57 is then off, so
outbias rises to VDDA and M55 is off as well.

Start-up
--------

gcr_startup kicks the core on PD release and keeps kicking while the core is dead.
The kick capacitor CK lifts the kick node on the rising edge of en, and the weak
pull-up MPU1 and MPU2 holds it up afterwards. The mirror MD and MK1 turns the kick
current towards VDDA, where MPK2 injects it into node A (na) and MPK3 into the bias
NMOS gate (bn). MPS (1.2/14) copies 0.15 IPTAT from the squarer's input diode into
the sense diode MNS, and MS, 1.5 times MNS, takes the whole pull-up current once IPTAT
passes about 0.6 uA. The sense was a quarter of IPTAT with MS equal to MNS, which drew
0.67 uA at typical against the plan's 0.5 uA. A sense of an eighth of IPTAT with MS
twice MNS drew 0.42 uA, but the operating point of vref_temp at typical then failed to
converge at -20 C, so the present sizes lie between the two.

Leg-gate pre-bias
-----------------

In power-down the op-amp's M13 and the core's MPG hold the leg gates at VDDA. On PD
release the op-amp's second stage M7 would have to pull that node, about 7.5 pF,
through its first volt before any leg conducts. The loop is open for that time and the
op-amp winds up, so VREF overshot to 1.47 V at typical and 1.56 V at slow in the wake
testbench. The pre-bias brings the leg gates down to a floor near the legs' threshold
while the kick is on, so the legs conduct a little before the op-amp has woken.

MGR is one leg finger, the same 9/18 PMOS as a unit of the core's legs, with its gate
on the leg gates and its drain on the compare node. While the kick node is high, MGK
pulls about 0.25 uA out of compare. As long as MGR carries less than that, compare
stays low and MGS sinks current from the leg gates. When the leg gates reach the level
at which one finger carries the MGK current, MGR lifts compare and MGS turns off. The
leg gates therefore stop where each leg carries a fifth to a third of I0 at every
corner of startup_kick, since MGR shares the legs' threshold. The most is 1.63 uA, at
sf, 3.6 V, -20 C.

The floor only ever pulls the gates down. When the op-amp drives them lower, MGR
lifts compare to VDDA and MGS stays off. The start-up can hold the legs at the floor
and no higher, so it can never carry the loop as the first start-up did (Design
failures, section "Start-up kick on the leg gates latched a wrong state"). The floor
lies in the dead zone, where both diodes are off, so the kick into node A is still
what turns the op-amp towards the running state. Once the sense ends the kick, MGK
stops and MGR keeps compare at VDDA.

In power-down MGU holds compare at VDDA, so MGS is off, and MGW opens the sink path
below it. MGE and MGK in series block the path from compare to VSS. The pre-bias adds
no current while the core runs, and about 0.06 nA to the power-down current at fast
in the supply testbench.

=============== ============ ==================================================
Device          W/L (um)     Reason
=============== ============ ==================================================
MGR             9/18         one leg finger, turns on where the legs do
MGK             1/4          twice MD, about 0.25 uA against MGR while kicking
MGS             1/8          sink, 1/2 settled slower and 1/20 let VREF overshoot
MGU             1/1          holds compare at VDDA in power-down
MGE, MGW        1/1, 2/1     second off device in each power-down path
=============== ============ ==================================================

The table gives the wake testbench on the whole macro, with the extracted gcr_core and
gcr_squarer, from ``signoff sim signoff/gavcurveref.toml wake --corner NAME -j 1``,
before and after the pre-bias, with the shunt form of the op-amp that the macro had
then. VREF no longer rises above its final value, but it
settles 0.3 to 1 us later. The op-amp still winds up while the kick into node A holds
node A above node B, and when the kick ends VREF dips and the kick comes on once more
before the loop settles.

================================ ========== ========== ==========
Figure                           typical    slow       fast
================================ ========== ========== ==========
Highest VREF, before (V)         1.471      1.560      1.314
Highest VREF, with pre-bias (V)  1.188      1.192      1.184
Settling, before (us)            11.9       15.3       8.9
Settling, with pre-bias (us)     12.5       15.6       9.9
================================ ========== ========== ==========

With the Miller op-amp of today, whose second stage runs at 9.2 uA, the same
testbench settles in 9.4, 12.0 and 6.5 us at typical, slow and fast, and VREF
again stays at its final level (doc/blocks/opamp_bias.rst).

Five sizings were tried in the same wake runs. A stronger MGK raises the floor, and at
slow the legs then reached the sense threshold before the op-amp had taken over, so
the kick dropped out and came back several times. A weaker MGS let VREF overshoot
again, and a stronger one settled later. The table lists the highest VREF and the
settling time of each, and a dash marks a corner that was not run.

========== ========== ============== ============== ==============
MGK        MGS        typical        slow           fast
========== ========== ============== ============== ==============
1/4        1/2        1.212 V, 13.3  1.192 V, 16.1  1.184 V, 10.4
2.5/4      1/2        1.188 V, 13.5  1.192 V, 17.2  \-
0.5/4      1/2        1.215 V, 13.0  1.192 V, 16.1  \-
1/4        1/8        1.188 V, 12.5  1.192 V, 15.6  1.184 V, 9.9
1/4        1/20       1.300 V, 12.4  1.274 V, 15.4  \-
========== ========== ============== ============== ==============

The settling times are in us. The fourth row is the circuit as drawn, and the last one
misses the 1.30 V limit at typical by 0.2 mV.

Start-up ports
--------------

======= ========= =====================================================
Port    Direction Function
======= ========= =====================================================
VDDA    supply    3.0 to 3.6 V
VSS     ground    ground and substrate
en      input     high while running
en_b    input     low while running
iptat   input     the squarer's IPTAT diode node, read by the sense
na      inout     kick into node A while the core is dead
bn      inout     kick into the bias NMOS gate
gate    inout     leg gates, pulled down to the floor while kicking
======= ========= =====================================================

PD level shifter
----------------

gcr_pdshift turns PD, a 1.2 V input in the VDDD domain, into en and en_b at VDDA
level with hv devices alone. The inverter M1 and M2 on VDDD makes pd_inv. The latch
has weak cross-coupled PMOS M3 and M4 (0.45/10) and strong NMOS pull-downs M5 and M6
(8/0.5), and two inverters from each latch node drive en and en_b into 0.3 pF. The
second inverters (M12 with M13, and M16 with M17) are 1/8, which gives en and en_b
edges of 20 to 80 ns (10 to 90%, stress run at fast and at ss, 3.6 V, -20 C). With 4/0.5 and 2/0.5 devices the edges took a few ns, and the
power_up sequence at fast stopped with 'timestep too small' at the IPTAT copy when
VDDD came up and the enables switched every gate of the macro at once. The
chain of four 0.45/100 PMOS M8, M9, M18 and M19 pulls off_node up with about 0.1 uA,
so when VDDD falls below about 0.4 to 0.6 V, M5 lets go, M7 pulls on_node down and the
latch enters power-down, whatever it held before. The same chain sets power-down when
VDDA ramps up with VDDD at 0 V.

Block results
-------------

Each row of the section "Squarer, start-up and level shifter" of signoff/blocks.toml
holds one of these figures. squarer_temp, squarer_headroom, startup_kick and
pdshift_toggle run at all 15 corners, the others at the locked corners. The figures are from the schematics of all six cells as they are now, in ``signoff run signoff/blocks.toml``.
The start-up rows come from ``signoff sim signoff/blocks.toml startup_kick --corner
typical,slow,fast``, and the three pre-bias figures have no row of their own. In
startup_kick the leg gates are a diode of four fingers, as the core's leg master, and
15 more fingers as load, so the dead sink is the master's current at the floor. The
running sink is mostly the current that charges MGR and MGS while the leg gates creep
back up towards VDDA.

==================================== ================= ========== ========== ==========
Figure                               Testbench         typical    slow       fast
==================================== ================= ========== ========== ==========
Isq at -20 C (nA)                    squarer_temp      344.2      342.2      346.4
Isq at 27 C (nA)                     squarer_temp      477.9      475.2      480.8
Isq at 85 C (nA)                     squarer_temp      668.9      665.3      672.6
Exponent of Isq against T            squarer_temp      1.915      1.916      1.912
K_eff at 27 C                        squarer_temp      1.243      1.236      1.250
Exponent against IPTAT, 1.5 to 2.5   squarer_sweep     1.875      1.891      1.854
Budget without IPTAT (uA)            squarer_supply    7.30       6.65       8.15
Isq change at 100 Hz (nA/V)          squarer_supply    0.78       0.70       1.30
Power-down current (nA)              squarer_supply    0.003      0.00004    0.24
Smallest saturation margin (V)       squarer_headroom  0.172      0.117      0.258
Kick into node A, core dead (uA)     startup_kick      1.17       0.99       1.29
Start-up current, core running (uA)  startup_kick      0.47       0.45       0.48
Leg-gate floor, VDDA - gate (V)      startup_kick      0.849      0.921      0.756
Pre-bias sink, core dead (uA)        startup_kick      1.13       0.94       1.26
Pre-bias sink, core running (nA)     startup_kick      1.20       0.99       1.50
Pull-down over latch PMOS            pdshift_toggle    82         44         120
==================================== ================= ========== ========== ==========

The smallest saturation margin of squarer_headroom is that of the core's XMI2C at every
corner. It is 0.077 V at its lowest, at sf_3v6_cold, and 0.090 V at slow in the CI
sign-off of 0ff851b, and it was -0.067 V at slow
before M53 and M54 were made 4/20. At ss_3v6_cold and sf_3v6_cold the pull-down of
the level shifter is 30 and 33 times the latch PMOS, and pdshift_toggle switches both
ways.

With these cells in the whole macro, ``signoff run signoff/gavcurveref.toml`` gives
VREF of 1.1877 V at 27 C and a box TC of 0.53 ppm/C at typical.

squarer_mismatch gives the squarer's share of the VREF sigma at slow (3.0 V, -20 C)
over 40 samples: 1.08 mV, from an Isq sigma of 24.2 nA through R4 (44.5 kohm at that
corner), with flat Ia and an ideal PTAT input. The IPTAT copy ratio of the core is not
in this figure.

Runs not done
-------------

The block testbenches run on the schematic of gcr_squarer, which has no wire loads
since the cell is drawn. The whole-macro benches run on its extracted netlist, and
doc/layout.rst gives the layout and the cell's own row. The share of the core's IPTAT
copy in the VREF sigma is measured by core_copy_ratio (doc/blocks/core.rst).
