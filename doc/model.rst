Error model
===========

Design
------

The error model computes VREF(T) of gavcurveref from the core equation, with every
parameter taken from a block simulation at the same corner. It lives in
gavcurveref/model.py and runs as the command bench ``model`` of
signoff/gavcurveref.toml, which also simulates the whole macro over the same
temperature grid and compares the two curves. The model uses numpy and scipy only.

The op-amp holds node B (nb) at Vos above node A (na). Leg A feeds Q1, R1A and the
base of the IPTAT copy QC, and leg B feeds R2 with Q2 and R1B. The legs carry equal
currents, so the diode currents differ by the QC base current and by Vos/R1, and the
model solves the core at each temperature for the Q1 current that satisfies both legs.
The output leg's I0 and the squarer's current both enter vtop and flow down the trim
string and R3+R4. With R the branch under VREF at trim code 8 (R3+R4 and eight trim
steps of 0.6 unit each, 133.8 units),

    VREF(T) = R/R1 (VBE1 + Vos) + R/R2 (VT ln N + Vos) + R Isq(T)

    Isq(T) = K(T) IPTAT(T)^2 / Ia(T)

VBE1 is the VBE of Q1 at the current it carries at that temperature. VT ln N is the
delta-VBE of Q1 and Q2 at the currents they carry, so it contains the QC base current.
IPTAT is the collector current of QC with its base on node A, and Ia is I0 times the
Ia leg's one finger over the four of a main leg. The ratios are those of the drawn
units (R1 = 115.75, R2 = 16, R3 = 105 and R4 = 24 units of one 2 by 13 um rppd, and
4.8 units of trim string). K includes the squarer's 2/11 output mirror. The
R/R1 Vos term is the offset's path through R1B, which the plan's form of the
equation leaves out.

Another trim code takes VREF from the tap k steps above r3top, so the same current
runs through R3+R4 and k steps instead of eight, and

    VREF(T, k) = VREF(T, 8) (129 + 0.6 k) / 133.8

Each code scales the whole curve by the string's ratio, so the model's trim leaves
the box TC as it is. The ratio takes the string's units as drawn and leaves out
their mismatch, which the trim_codes rows hold within 2% of a step.

Parameters
----------

The command writes four decks into its run folder and runs ngspice on each. The
cells come from $SIGNOFF_NETLIST, in which gcr_core and gcr_squarer are the netlists
extracted by Magic in the same run.

================ ======================================== ============================================================
Parameter        Block simulation                         How the block is fed
================ ======================================== ============================================================
VBE1(T, I)       model_bipolar.sp, Q1 as 16 npn13G2 units diode-connected, nine currents from 0.6 to 4 uA
VT ln N (T, I)   model_bipolar.sp, Q2 as 128 units        the same currents as Q1
QC currents      model_bipolar.sp, QC as 16 units         base at the Q1 level, collector at 0.8 V as MNC holds it
Unit resistance  model_bipolar.sp, one rppd unit          50 mV across it
Vos(T)           model_opamp.sp, gcr_opamp and gcr_bias   node B at the core's level, the leg master of gcr_core as
                                                          load, node A moved until the master carries the core's I0
K(T)             model_squarer.sp, gcr_squarer            the core's Ia, 2 Ia and IPTAT at each temperature, isq into
                                                          vtop with I0 and the 133.8-unit branch
Isq per leg      model_squarer.sp, two more copies of     as K, with Ia and then 2 Ia 1% above the core's
error            gcr_squarer
VREF noise       model_macro.sp, whole macro              .noise of VREF at the corner's temperature
================ ======================================== ============================================================

Every deck except the noise run sweeps -20 to 85 C in 5 C steps, the grid that the
command reads from benches/vref_temp.sp.

The bipolar run comes first. From it the model solves the core with no offset and
hands I0, Ia, IPTAT and node B's level to the op-amp and squarer decks, so both are
simulated at the macro's running point. The model takes every string as its unit
count times one unit, so it assumes that the rppd units carry no voltage coefficient.

The noise figures are estimates. They are integrated from the .noise spectrum of
VREF over 0.1 to 10 Hz and 10 Hz to 100 kHz, and the bench prints them under names
that end in ``_estimate``. The command fails when its integral over the whole sweep
differs by more than 3% from ngspice's own onoise_total.

Running the model
-----------------

You fit the model at one corner and print it beside the transistor curve with

::

   make model CORNER=ss

CORNER takes ss, tt or ff, or slow, typical or fast. The target runs
``signoff sim signoff/gavcurveref.toml model --corner slow -j 1 --out build/model/slow``,
names the run folder, and prints the transistor VREF, the model's VREF and their
error at each point of the grid. The bench prints these figures.

============================== ==============================================================
Figure                         Meaning
============================== ==============================================================
max_error_mv                   worst difference of the two curves, each relative to its 27 C
                               value, over -20 to 85 C in 5 C steps
max_error_temp_c               temperature of that worst point
vref_transistor_27c_v          whole macro's VREF at 27 C
vref_model_27c_v               model's VREF at 27 C
vbe_27c_v, iq1_27c_ua          VBE of Q1 and its current at 27 C
ln_n, ptat_uv_per_k            effective ln N at 27 C and the slope of VT ln N
k_squarer, ia_ua, isq_27c_na   K, Ia and Isq at 27 C
vos_mv                         Vos at 27 C
unit_27c_ohm                   one rppd unit at 27 C
noise_*_uvrms_estimate         VREF noise in each band, an estimate from .noise
============================== ==============================================================

The 27 C values are interpolated between the 25 and 30 C points, as vref_temp does.
The bench writes model_curve.csv (temp_c, vref_transistor_v, vref_model_v, error_mv)
into its run folder for the datasheet. It exits with an error when a simulation fails,
when a block result is missing, truncated or out of range, or when the macro has not
started.

Results
-------

Each row comes from ``signoff sim signoff/gavcurveref.toml model --corner NAME -j 1``,
with gcr_core and gcr_squarer extracted and the other four blocks as schematics. The
locked row model_agreement is judged at slow only.

=========================================== ========== ========== ==========
Figure                                      Slow       Typical    Fast
=========================================== ========== ========== ==========
max_error_mv                                0.0097     0.0110     0.0115
Transistor VREF at 27 C (V)                 1.1930     1.1873     1.1838
Model VREF at 27 C (V)                      1.1930     1.1872     1.1838
VBE1 at 27 C (V)                            0.6157     0.6103     0.6070
Q1 current at 27 C (uA)                     1.820      2.001      2.221
Effective ln N at 27 C                      2.1253     2.1264     2.1270
Slope of VT ln N (uV/K)                     192.3      192.5      192.7
K at 27 C                                   0.1543     0.1549     0.1557
Ia at 27 C (uA)                             1.163      1.270      1.403
Vos at 27 C (mV)                            0.002      0.003      0.003
Noise 0.1 to 10 Hz (uV rms, estimate)       40.8       41.3       42.0
Noise 10 Hz to 100 kHz (uV rms, estimate)   156        165        175
=========================================== ========== ========== ==========

The error is worst at 85 C at every corner. ln 8 is 2.0794, so the pair gives about
2.2% more delta-VBE than kT/q ln 8, which the layout notes also find.

Attempts
~~~~~~~~

The first attempt, the model as described above, met the row at 0.0100 mV at slow with the first op-amp, and it meets it at 0.0097 mV with the op-amp of today.
Because the margin is wide, the table below shows what each path is worth. Each line
removes one path from the block results of the same slow run and recomputes the
error with the functions of gavcurveref.model, with no new simulation. These are not
separate attempts.

=================================================== ===============
Model at slow                                       max_error_mv
=================================================== ===============
Full model                                          0.0100
Without the QC base current                         0.601
Vos set to zero                                     0.204
Vos with its sign swapped                           0.419
K held at its 27 C value                            0.473
Unit resistance held at 27 C (Q1 current not PTAT)  0.368
K doubled                                           8.58
=================================================== ===============

Every path that the model follows is needed for the 0.4 mV. The QC base current is
the largest, because it changes the current ratio of Q1 and Q2 by 1/beta, which grows
from 0.20% at -20 C to 0.39% at 85 C in the bipolar run of the slow corner.

Yield
-----

``make yield N=20000`` draws N samples of the model's parameters, each with a
mismatch draw and a process draw, and writes doc/yield_summary.csv and
doc/img/yield_histogram.png. The first line of the summary and the title of the
histogram name the command and the block runs that made them.

The target runs the model bench at slow, typical and fast, each at 3.0 and at 3.3 V,
with ``signoff sim signoff/gavcurveref.toml model --corner slow,typical,fast
--at vdd=3.0,3.3 -j 2 --out build/yield/model``. It then runs the block benches with
40 samples at slow into BLOCK_RUNS, with ``signoff sim signoff/blocks.toml ...
--corner slow --samples 40 -j 2``, which takes about a minute. Both signoff sims run
every time and empty their folders first, so the summary never rests on runs of an
older design. Both use JOBS cores.

============ ===================== ====================================================
Variable     Default               Meaning
============ ===================== ====================================================
N            20000                 samples drawn
JOBS         2                     cores of each signoff sim
BLOCK_RUNS   build/yield/blocks    block sample runs
MODEL_RUNS   build/yield/model     model runs at the three corners and both supplies
============ ===================== ====================================================

The target stops with a message that names the folder to look in when a signoff sim
exits non-zero. signoff sim does so when a run fails and also when a row of those
benches is missed, so a missed block row stops the target as well. The yield run
itself refuses a missing model run, a block run with a missing or garbled figure, a gap
in the numbering of the sample runs, and block benches with unequal numbers of samples.

Mismatch draw
~~~~~~~~~~~~~

Each mismatch group is drawn from the block runs with 40 samples at slow, -20 C.

================================== ======================================= ================================
Parameter drawn                    Block run (40 samples at slow, -20 C)   Spread
================================== ======================================= ================================
Delta-VBE of the array             array_delta_vbe, delta_vbe_mv           sigma, scaled with T
Op-amp offset                      opamp_offset, offset_mv                 sigma
Leg A, output, Ia and 2 Ia legs    core_mirror, leg_*_pct                  covariance of the four
IPTAT copy ratio                   core_copy_ratio, copy_ratio_pct         sigma
R1A against R1B                    core_resistors, r1a_r1b_pct             sigma
Squarer output                     squarer_mismatch, isq_na                sigma over mean
================================== ======================================= ================================

The mismatch draw uses seed 1, as before the process draw was added, so the
mismatch-only figures of the summary are those of the earlier yield run.

Process draw
~~~~~~~~~~~~

signoff draws mismatch only, and the model has parameters at the three locked corners
alone. Each sample therefore draws one standard normal process variable x (seed 2).
Every table value of the model, VBE1, VBE2, the QC currents, the unit resistance, K,
Vos and the squarer's response to the Ia and 2 Ia legs, follows its own parabola in x
through the fits at slow (x = -3), typical (x = 0) and fast (x = +3). The parabola
meets each corner fit exactly. The 0.27% of samples beyond 3 sigma are extrapolated on
it. Samples are rounded to 0.01 sigma of x and solved in groups, which moves VREF by at
most about 0.01 mV, since the slow fit lies 4.9 mV from typical at 3.0 V, -20 C.

The corners are taken as the 3-sigma points because the kit says so. Each statistical
library of the IHP SG13G2 ngspice models (HV MOS, resistors, capacitors and HBT) opens
with a note that its values are one-sigma deviations, a third of the min-max range, and
the kit's corner libraries put ss and ff, and wcs and bcs, at that minimum and
maximum. Three pairs show it.

========================================= ========= ============= ================
Kit parameter                             Typical   Corners       Statistical sigma
========================================= ========= ============= ================
rppd sheet resistance (res wcs, bcs)      260 ohm   286, 234 ohm  3.3%
HV MOS oxide thickness factor (ss, ff)    1.00      1.04, 0.96    0.0133
HBT saturation current factor (wcs, bcs)  1.00      0.74, 1.26    0.087
========================================= ========= ============= ================

The SG13G2 process specification was not read for this, because no PDF text tool is
installed on this machine.

One variable moves the MOS, the resistors and the bipolars together from slow to fast.
This is an assumption. The model bench runs only the three locked corners, and
``signoff sim --at`` sets the supply, the temperature and parameters but not the res,
cap and hbt corners, so no run here gives the model's parameters with one family
moved alone. Independent families would partly cancel where their effects on VREF
have opposite signs.

Supply and temperature
~~~~~~~~~~~~~~~~~~~~~~

Supply and temperature are not process, so each sample is judged at the conditions
that its figure names. The landing share and the VREF sigma are taken at 3.0 V,
-20 C, and the box TC at 3.3 V over -20 to 85 C. Every block deck of the model sweeps
the vref_temp grid, so a corner's own temperature enters only the whole-macro noise
run and its operating point, which the yield run does not read. The corner's supply does enter, because the
op-amp and squarer decks run from {vdd}. The target therefore fits every corner at
both supplies with ``--at vdd=3.0,3.3``. VDDD stays at each corner's own value, which
only the whole-macro deck uses. The supply moves the fits little. Vos at 27 C and
typical is 0.0030 mV at 3.0 V and 0.0028 mV at 3.3 V, and K is 0.15486 and 0.15493.

Results
~~~~~~~

The committed summary was made with ``make yield N=20000`` on a fresh clone of commit 6d85a65, the
circuit of this release, with JOBS=4 and the default folders. The whole target took
2 min 29 s there.

================================================ ================== ====================
Landing at 3.0 V, -20 C                          Mismatch only      Process and mismatch
================================================ ================== ====================
Process                                          slow corner        drawn around typical
Model VREF without mismatch                      1.19067 V          1.18574 V
Mean VREF of the samples                         1.19068 V          1.18585 V
VREF sigma                                       5.95 mV            6.10 mV
Landed within 3% of 1.1858 V                     20000 of 20000     20000 of 20000
================================================ ================== ====================

The transistor figures come from the mismatch testbench over the same 40 fixed seeds
at slow, 3.0 V, -20 C (Layout, Mismatch on the extracted cells). signoff draws no
process, so no transistor run gives a process sigma.

=================================================================== ==============
VREF sigma at 3.0 V, -20 C                                          Sigma
=================================================================== ==============
Model, mismatch only, slow corner                                   5.95 mV
Model, process alone                                                1.33 mV
Model, process and mismatch                                         6.10 mV
Mismatch testbench, 40 seeds, extracted gcr_core and gcr_squarer    7.30 mV
=================================================================== ==============

================================================ ================== ====================
Box TC at 3.3 V, -20 to 85 C                     Mismatch only      Process and mismatch
================================================ ================== ====================
Process                                          typical corner     drawn around typical
Median of the samples                            13.8 ppm/C         13.9 ppm/C
Mean of the samples                              16.2 ppm/C         16.5 ppm/C
95th percentile                                  39.8 ppm/C         40.4 ppm/C
Largest                                          74.5 ppm/C         77.1 ppm/C
Share at most 15 ppm/C                           53.8%              53.3%
Share at most 8 ppm/C                            30.6%              30.2%
================================================ ================== ====================

Without mismatch, the model's box TC at 3.3 V is 0.93 ppm/C at typical, 13.2 ppm/C at
slow and 9.2 ppm/C at fast. These are the process draw's corner points.

=================== ============ =====================
Mismatch group      Model alone  Block run (40 seeds)
=================== ============ =====================
Delta-VBE           4.81 mV      4.49 mV
Op-amp offset       2.45 mV      2.45 mV
Leg mirror          2.19 mV      2.25 mV (no 2 Ia leg)
IPTAT copy          0.98 mV      0.96 mV
R1A against R1B     0.27 mV      0.49 mV (all ratios)
Squarer             1.00 mV      1.09 mV
=================== ============ =====================

The group shares are taken at slow, 3.0 V, -20 C with mismatch only.

Process adds little. Alone it gives 1.33 mV of VREF sigma at 3.0 V, -20 C, and with
the 5.95 mV of mismatch it gives 6.10 mV, close to their root sum of squares. The
process draw centres VREF on the typical fit, 4.9 mV below the slow corner, so every
sample still lands. The TC spread hardly moves, because the delta-VBE mismatch sets
it, and the share within 15 ppm/C falls from 53.8% to 53.3%.

The model and opamp_offset now agree on the op-amp's share. Its gain from Vos to VREF
is about 11.4 at slow, -20 C, because Vos also shifts the current split through R1B,
and with it VBE1, delta-VBE and the squarer's current, and opamp_offset multiplies by
the same 11.4.
The resistor block figure holds every ratio and the model only R1A against R1B.

The box TC spreads widely because a delta-VBE error is an area ratio and grows with
absolute temperature, so each sample's box TC moves by about 17 ppm/C per sigma of
delta-VBE. The specification binds the TC of the circuit without mismatch, which is
0.93 ppm/C at typical in the model, so this spread judges no row. It says that an untrimmed part
meets 15 ppm/C only about half the time, which the 4-bit trim does not address,
because it trims the level and not the slope.

The two extra squarers give the change of Isq with an error of the Ia leg and of the
2 Ia leg. Isq is the loop's sum less the 2 Ia leg's current, so both legs move it by
about 2 Ia times their error, 21 nA per percent of the Ia leg and -23 nA per percent of
the 2 Ia leg at slow, -20 C. A model of the form K IPTAT^2/Ia alone would move it by
-3.4 nA per percent of the Ia leg and not at all with the 2 Ia leg, so the yield draw uses
the simulated changes.

The model's mismatch sigma is lower than the transistor figures. The draw leaves out
what no block run gives per sample. Those are the ratios of R2, R3 and R4 to R1 (only
R1A against R1B is printed), and the bias, start-up and cascode mismatch. The model
cannot tell whether a sample starts up.

Trim
~~~~

The yield run also trims every sample of the process and mismatch draw at 3.3 V as
doc/trim.rst describes. It reads VREF at 27 C and code 8, chooses the code from the
design step of 0.44843%, and scales the sample's whole VREF(T) by that code's string
ratio. The window is the trim_search row's, half a step plus 0.05% of the target of
1.18314 V.

======================================================== =================
Trim at 27 C, 3.3 V, process and mismatch, 20000 samples Model
======================================================== =================
VREF sigma at 27 C, code 8                               7.04 mV
Parts rejected, code outside 0 to 15                     0
Parts within 0.274% of the target after trim             20000 of 20000
Codes used                                               2 to 13
Error at 27 C after trim, sigma and largest              0.130%, 0.228%
Largest distance from the target over -20 to 85 C,       0.196%, 0.361%,
median, 95th percentile and largest                      0.662%
======================================================== =================

The transistor trim search of ``make trim SEEDS=40`` at commit f5e89b6
(doc/trim_summary.csv) gives a sigma at 27 C of 8.70 to 8.71 mV at the three corners
and a largest trimmed error of 0.221%, with codes 3 to 11. The model's sigma is lower
for the reason given above, but its 20000 samples reach further into the tails than 40
seeds, so it uses codes 2 to 13. The trim takes out the level only. After trim, the slope that mismatch leaves
still moves the part up to 0.66% from the target over -20 to 85 C.

Tests
-----

tests/test_model.py runs in a few seconds without the kit. It checks a pure slope
and a pure parabola of VREF(T) from tables with known answers, a factor of 2 in K
(the curve moves by R Isq), a swapped sign of Vos (the curve moves by about
2 Vos (R/R1 + R/R2)), the core's balance with a QC base current against
every branch equation, the noise bands of a flat and a 1/f spectrum, and the
temperature grid of vref_temp. A missing or truncated bipolar run, garbled tables,
a garbled noise file, a garbled model curve and block samples with a missing figure
must each fail. The inputs are in tests/cases/model.

tests/test_yield.py checks the process draw in a few seconds without the kit. The
interpolation must meet the slow, typical and fast fits exactly at -3, 0 and +3 sigma
and follow the parabola between and beyond them. When the three corner fits are equal,
the process-and-mismatch figures must equal the mismatch-only figures, which are those
of the yield run before the process draw. Process held at typical must give the
mismatch-only curves of the typical fit, and a process spread must widen the VREF
sigma. A missing model run, corner fits on different grids, a lost block sample run and
block benches with unequal numbers of samples must each fail. The block log that it
copies is in tests/cases/yield.
