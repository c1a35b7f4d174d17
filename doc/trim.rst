Trim
====

Design
------

gavcurveref takes VREF from one of 16 taps of a string between vtop and r3top. The
same current runs down the whole branch, so code k puts R3+R4 and k steps of the
string under VREF and scales the whole VREF(T) by a fixed ratio. Code 8 is the
untrimmed code, a higher code gives a higher VREF, and every step is 0.44843% of VREF
at code 8. The steps are whole-unit combinations of the R3 unit, so the step keeps
its share of VREF over process and temperature, and the box TC does not change with
the code.

The code comes from gcr_trimctl, a register on VDDD beside the macro. It holds the
code that you write and hands it to the macro's TRIM[3:0] pins only while PD is high,
so a write never lands while the macro runs.

=============== ========= ==================================================================
Pin             Direction Function
=============== ========= ==================================================================
CLK             input     clock of up to 50 MHz
RST_N           input     asynchronous reset, low active, sets the held and applied code to 8;
                          release it from a register on CLK
TRIM_LOAD       input     writes TRIM_IN into the held code at a rising CLK
TRIM_IN[3:0]    input     code from the fuses or the test interface
PD              input     the macro's PD, synchronized in two flip-flops
TRIM[3:0]       output    applied code, to the macro's TRIM3 to TRIM0
=============== ========= ==================================================================

After reset TRIM shows 8 from the first cycle. While PD is high, a code written with
TRIM_LOAD reaches TRIM at the rising CLK after the one that writes it. After PD
rises, TRIM follows the held code from the third rising CLK on. The synchronizer also
delays the end of that window, so TRIM still follows the held code for two rising CLK
edges after PD falls. Write a new code at least three CLK cycles before you release PD,
so that it is in place before the macro wakes. gcr_trimctl has no reset synchronizer of
its own, and its constraints assume that the chip's control releases RST_N from a
register on CLK.

Production procedure
--------------------

You trim each part once at wafer test and store its code in the fuses. Run the
procedure at 27 C with VDDA at 3.3 V, VDDD at 1.2 V and CLK running. Load VREF with
the tester's DC meter only. The macro's output resistance is about 230 kohm, so a
meter input of 10 Gohm moves VREF by 0.0023%, while 230 Mohm would already move it by
0.1%.

The procedure uses two numbers of the design, which you do not measure:

================= ================ ==========================================================
Constant          Value            Origin
================= ================ ==========================================================
Design step s     0.44843%         0.6 of an R3 unit over the 133.8 units under VREF at code 8
Trim target Vt    1.18314 V        half a step below the typical VREF of 1.1858 V at code 8
Window            +-0.274% of Vt   half a step plus 0.05%, +-3.24 mV
================= ================ ==========================================================

1. Reset gcr_trimctl, so that the code is 8, and hold PD high for at least 2 us.
2. Release PD, wait 20 us for the wake, and measure VREF. This is V8.
3. Compute the code as 8 + floor((Vt/V8 - 1)/s + 0.5).
4. Reject the part if the code lies outside 0 to 15.
5. Assert PD. Set TRIM_IN to the code and hold TRIM_LOAD high over one rising CLK.
   Keep PD high for at least three more CLK cycles after that edge, and for at least
   2 us in all.
6. Release PD, wait 20 us, and measure VREF again.
7. Accept the part if VREF lies within the window around Vt. Otherwise reject it.

The macro's share of the test time is two wakes of at most 20 us each and a PD pulse
of 2 us. The settling of the tester's two DC measurements takes longer than that.

Because no DC current flows in the tap tree, the VREF that step 6 measures is the
tap voltage that step 3 predicts from the design step. Only the string's step error,
held within 2% of a step by the trim_codes rows, and the tester's own error separate
them.

Results
-------

The trim search runs the procedure on mismatch samples of the whole macro, with the
extracted gcr_core and gcr_squarer, at 27 C and 3.3 V. ``make trim SEEDS=40`` runs 40
samples at each corner and writes doc/trim_summary.csv, and CI runs 20 at each corner
(row trim_search_error) and 40 at typical (row trim_sigma_27c).

========================================= ========= ========= =========
make trim SEEDS=40, commit f5e89b6        Typical   Slow      Fast
========================================= ========= ========= =========
VREF sigma at code 8 (mV)                 8.712     8.700     8.709
Codes used                                4 to 10   3 to 9    5 to 11
Worst trimmed error (%)                   0.2163    0.2119    0.2208
Sigma after trim (mV)                     1.484     1.440     1.465
========================================= ========= ========= =========

Every sample trims within the window. The code range leaves at least three codes
unused at either end.

The error model repeats the procedure on 20000 samples with process and mismatch
(``make yield N=20000`` on a fresh clone of 6d85a65, doc/yield_summary.csv). Every sample gets a
code from 2 to 13 and trims within the window, with a largest error of 0.228% at
27 C. A level trim does not remove the temperature slope that mismatch adds, so over
-20 to 85 C a trimmed part stays within 0.36% of the target in 95% of the samples and
within 0.66% in all of them (doc/model.rst, section Trim).
