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
The output leg copies I0 into R3+R4, and the squarer's current enters at the tap and
flows through R4 alone, so

    VREF(T) = (R3+R4)/R1 (VBE1 + Vos) + (R3+R4)/R2 (VT ln N + Vos) + R4 Isq(T)

    Isq(T) = K(T) IPTAT(T)^2 / Ia(T)

VBE1 is the VBE of Q1 at the current it carries at that temperature. VT ln N is the
delta-VBE of Q1 and Q2 at the currents they carry, so it contains the QC base current.
IPTAT is the collector current of QC with its base on node A, and Ia is I0 times the
Ia leg's one finger over the four of a main leg. The ratios are those of the drawn
units (R1 = 115.75, R2 = 16, R3 = 110 and R4 = 24 units of one 2 by 13 um rppd). The
(R3+R4)/R1 Vos term is the offset's path through R1B, which the plan's form of the
equation leaves out.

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
                                                          the tap with I0 and R4 of 24 rppd units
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
max_error_mv                                0.0100     0.0114     0.0123
Transistor VREF at 27 C (V)                 1.19338    1.18771    1.18429
Model VREF at 27 C (V)                      1.19335    1.18769    1.18428
VBE1 at 27 C (V)                            0.6157     0.6103     0.6070
Q1 current at 27 C (uA)                     1.821      2.003      2.223
Effective ln N at 27 C                      2.1254     2.1265     2.1271
Slope of VT ln N (uV/K)                     192.3      192.6      192.7
K at 27 C                                   0.1543     0.1549     0.1557
Ia at 27 C (uA)                             1.163      1.270      1.404
Vos at 27 C (mV)                            0.035      0.041      0.048
Noise 0.1 to 10 Hz (uV rms, estimate)       49.8       52.9       57.4
Noise 10 Hz to 100 kHz (uV rms, estimate)   452        479        512
=========================================== ========== ========== ==========

The error is worst at 85 C at every corner. ln 8 is 2.0794, so the pair gives about
2.2% more delta-VBE than kT/q ln 8, which the layout notes also find.

Attempts
~~~~~~~~

The first attempt, the model as described above, met the row at 0.0100 mV at slow.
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

``make yield N=20000`` draws N mismatch samples of the model's parameters at slow and
at typical, with one fixed seed, and writes doc/yield_summary.csv and
doc/img/yield_histogram.png. It reruns the model bench at the three corners and reads the
sample runs of the block benches from BLOCK_RUNS (build/yield/blocks, which it fills
with ``signoff sim signoff/blocks.toml ... --corner slow --samples 40 -j 1`` when
empty). The committed summary was made with
``make yield N=20000 BLOCK_RUNS=/tmp/cirun/main/build/signoff/blocks``, the block
samples of a whole ``signoff run signoff/blocks.toml`` of main.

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

The summary gives the share of samples within 3% of the typical VREF (from
benches/vref_typical.inc) at slow, 3.0 V, -20 C, their VREF sigma, the model's share
of each group beside the block run's own figure, and the box TC over -20 to 85 C at
typical. It sets the model's sigma beside the whole macro's mismatch bench over the
same 40 fixed seeds, 9.42 mV with the extracted cells and 7.68 mV with the
schematics (Layout, Mismatch on the extracted cells).

The committed summary gives these figures.

======================================================== =================
Figure                                                   Value
======================================================== =================
Samples                                                  20000
Landed within 3% of 1.1876 V at slow, 3.0 V, -20 C       20000 of 20000
Model VREF at slow, -20 C, without mismatch              1.19251 V
Model VREF sigma at slow, -20 C                          6.39 mV
Mismatch bench sigma, 40 seeds, extracted cells          9.42 mV
Mismatch bench sigma, 40 seeds, schematics               7.68 mV
Box TC at typical without mismatch                       0.54 ppm/C
Box TC at typical, median of the samples                 13.7 ppm/C
Box TC at typical, 95th percentile                       39.6 ppm/C
Share of samples at most 15 ppm/C at typical             54.1%
Share of samples at most 8 ppm/C at typical              30.8%
Box TC at slow without mismatch (process corner)         13.5 ppm/C
Box TC at fast without mismatch (process corner)         7.9 ppm/C
======================================================== =================

=================== ============ =====================
Group               Model alone  Block run (40 seeds)
=================== ============ =====================
Delta-VBE           4.81 mV      4.49 mV
Op-amp offset       3.39 mV      2.70 mV
Leg mirror          2.19 mV      2.25 mV (no 2 Ia leg)
IPTAT copy          0.97 mV      0.96 mV
R1A against R1B     0.27 mV      0.50 mV (all ratios)
Squarer             0.99 mV      1.08 mV
=================== ============ =====================

The op-amp's share is larger in the model. Its gain from Vos to VREF is about 11.4 at
slow, -20 C, because Vos also shifts the current split through R1B, and with it VBE1,
delta-VBE and the squarer's current, where opamp_offset multiplies by a fixed 9.09.
The resistor block figure holds every ratio and the model only R1A against R1B.

The box TC spreads widely at typical because a delta-VBE error is an area ratio and
grows with absolute temperature, so each sample's box TC moves by about 17 ppm/C per
sigma of delta-VBE. The specification binds the TC of the circuit without mismatch,
which is 0.54 ppm/C here, so this spread judges no row. It says that an untrimmed part
meets 15 ppm/C only about half the time, which the planned 4-bit trim of R3+R4 does
not address, because it trims the level and not the slope.

The two extra squarers give the change of Isq with an error of the Ia leg and of the
2 Ia leg. Isq is the loop's sum less the 2 Ia leg's current, so both legs move it by
about 2 Ia times their error, 21 nA per percent of the Ia leg and -23 nA per percent of
the 2 Ia leg at slow, -20 C. A model of the form K IPTAT^2/Ia alone would move it by
-3.4 nA per percent of the Ia leg and not at all with the 2 Ia leg, so the yield draw uses
the simulated changes.

The model's sigma is lower than the transistor figures. The draw leaves out what no
block run gives per sample. Those are the ratios of R2, R3 and R4 to R1 (only R1A
against R1B is printed), the bias, start-up and cascode mismatch, and the process. Process is held at each corner,
because the model's parameters exist at three corners only, so no process samples are
drawn. The summary gives the model's box TC at slow and fast without mismatch in their
place. The model cannot tell whether a sample starts up.

Tests
-----

tests/test_model.py runs in a few seconds without the kit. It checks a pure slope
and a pure parabola of VREF(T) from tables with known answers, a factor of 2 in K
(the curve moves by R4 Isq), a swapped sign of Vos (the curve moves by about
2 Vos ((R3+R4)/R1 + (R3+R4)/R2)), the core's balance with a QC base current against
every branch equation, the noise bands of a flat and a 1/f spectrum, and the
temperature grid of vref_temp. A missing or truncated bipolar run, garbled tables,
a garbled noise file, a garbled model curve and block samples with a missing figure
must each fail. The inputs are in tests/cases/model.
