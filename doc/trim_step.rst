Trim register with the macro
============================

Design
------

The bench trim_step runs the whole macro with gcr_trimctl in the loop, so that the
register that acts on the TRIM pins during the run is the RTL itself. It is a command
bench, ``python3 -m gavcurveref.trim_step``. The command compiles
rtl/gcr_trimctl.sv with ``iverilog -g2012`` into the run folder, writes two decks from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs them one after the other.

The first deck, trim_step_reference.sp, settles the macro at code 15 and then at code 0
through the ideal drivers of benches/trim_drivers.inc, as trim_codes does. Its two
operating points start from the nodesets of the trim search.

The second deck, trim_step.sp, is the transient. Sources at the VDDD level with 1 ns
edges drive CLK, RST_N, TRIM_LOAD, TRIM_IN[3:0] and PD. One adc_bridge turns them into
the input vector of one d_cosim instance, which runs the compiled register in Icarus
(``simulation="ivlng"``). One dac_bridge turns the output vector TRIM[3:0] back into
VDDD-level signals with 1 ns edges, and these drive the macro's TRIM3 to TRIM0 through
the 1 kohm output resistances of benches/supplies.inc. The register reads PD at the
macro's own pin, behind the 1 kohm of the PD driver, so both see the same signal. The
clock runs at 10 MHz from start to end.

The sequence is the following.

============ ========================================================================
Time (us)    Step
============ ========================================================================
0            RST_N low and PD high, from the operating point
0.3          RST_N released
0.5          code 15 loaded, with PD high
1            PD released, first wake
21           PD asserted
21.5         code 0 loaded, with PD high
23           PD released after the 2 us minimum pulse, second wake
39           code 15 loaded, with PD low
40.5         end
============ ========================================================================

Every input changes on a falling clock edge, half a period away from the rising edge
that samples it. The first wake comes from the fully discharged power-down of the
operating point and is the slowest, so it gets 20 us. The wake after the 2 us pulse
gets 16 us.

Figures
-------

=================== ==========================================================================
Figure              Meaning
=================== ==========================================================================
vref_code15_v       mean VREF over the microsecond before PD is asserted again
vref_code0_v        mean VREF over the microsecond before the load while PD is low
reference_code15_v  VREF at code 15 through the ideal drivers
reference_code0_v   VREF at code 0 through the ideal drivers
code15_error_mv     vref_code15_v less reference_code15_v
code0_error_mv      vref_code0_v less reference_code0_v
shift_after_load_mv largest move of VREF from vref_code0_v after the load while PD is low
=================== ==========================================================================

Before it takes VREF, the bench checks that the TRIM pins show code 15 and code 0 over
each window. The command prints no figure when the core has not started in either
window or in either reference point, when a pin shows another code, when the record
stops before the end of the sequence, or when it does not find exactly two releases,
one entry and three loads in that order.

Three rows of the project's own judge the figures at 27 C, at every corner, as the rows
of trim_codes do. trim_register_code15 and trim_register_code0 hold both errors within
1 mV. trim_register_hold holds the move after the load while PD is low to 0.5 mV. One
trim step is about 5.3 mV, so any bit of the new code that reached the tree would show,
and the last settling of the second wake stays well inside the bound.

Running it
----------

You run one corner with

    signoff sim signoff/gavcurveref.toml trim_step --corner typical --at temp=27 --out build/step/typical

The run folder keeps both decks, their logs and raw files, and the compiled register.
``python3 -m gavcurveref.trim_step --measure-only``, with $SIGNOFF_DIR, $SIGNOFF_HEADER
and $SIGNOFF_NETLIST set, reads the raw files of an earlier run again.

Results
-------

The three corners were run on commit f6b305a with the command above, one at a time,
with ``--corner typical``, ``slow`` and ``fast``. Each ran the extracted core and squarer
with the other blocks as schematics. Every row was met. No mismatch sample and none of
the crossings of signoff/blocks.toml were run.

======================= ========== ========== ==========
Figure                  Typical    Slow       Fast
======================= ========== ========== ==========
vref_code15_v (V)       1.223012   1.228819   1.219411
vref_code0_v (V)        1.143246   1.148717   1.139883
code15_error_mv         0.0098     -0.0758    0.0104
code0_error_mv          0.0086     -0.0293    0.0120
shift_after_load_mv     0.0024     0.0318     0.0017
CPU, both decks (s)     150.9      126.7      144.7
======================= ========== ========== ==========

The CPU time is the command's own count for its children, of which the reference
points took 13.6, 14.4 and 20.9 s. An earlier run of the same transient on commit
7698970, whose reference deck included the ideal drivers a few lines later, gave the
same figures in 143.9, 163.7 and 152.1 s, so the CPU time of one corner moves by up to
a quarter from run to run on this machine.

At slow the first wake still rises inside its window. VREF starts the window 0.03 mV
below the window's mean, so part of the -0.076 mV is settling that a longer window would
remove. The second wake there still settles by 0.03 mV after the last load, which is the
shift that the table gives. ``signoff sim signoff/gavcurveref.toml trim_codes --corner
typical --at temp=27`` on commit 7698970 gave 1.143238 and 1.223002 V at codes 0 and 15,
the reference points of the typical run.

A planted register that copies the held code to TRIM whatever PD is
(tests/faults/trimctl_ignores_pd.patch) moves VREF by about 78 mV after the load while
PD is low. That was run on a behavioural stand-in for the macro in
tests/test_trim_step.py, not on the transistors.

CPU time
--------

The bench takes 127 to 164 s of CPU a corner, against an aim of 90 s, and the clock sets
the cost. Each 1 ns edge of the PULSE source is a breakpoint, after which ngspice cuts
the step to a tenth of the last one, about 0.05 ns, and then lets it only double from
point to point. The transient therefore takes about 30 time points a clock period
whatever the macro does, at about 11 ms a point.

The XSPICE square-wave source sets no such breakpoint, but the 1 fF shunt capacitor
that every bench puts on every node limits the step after each of its edges in the same
way. On the macro at typical it took 14551 points over 46 us, against 16495 points over
56 us with the PULSE source. On a behavioural stand-in its 5 and 10 ns edges saved at
most 13% of the points, while the same run with no shunt capacitors took 5635 points
instead of 13834. The shunt capacitors stay, as in every other bench of the macro, and
the clock stays an analog source at the VDDD level, as the plan asks. The KLU solver and
wake windows of 20 and 16 us instead of 25 us each brought the first version of the
bench from 237 s of CPU at typical to the figures above.
