Op-amp and bias
===============

Design
------

gcr_opamp holds node A and node B of the core equal. Its first stage is a
PMOS pair (M1 and M2, W/L 256/8, 16 fingers) on a 6.9 uA tail (M9, three
4/10 devices on bp) with an NMOS mirror load (M5 and M6, W/L 30/30). The
first-stage output stage1 drives M7 (W/L 96/4, 8 fingers), whose source
returns to VSS through a 29 kohm rppd (R2) and whose drain sinks the leg
master's 5.2 uA from gate through the series switch M8. Raising inp above
inn raises the current in M7 and lowers gate, so inp is tied to node A.

The dominant pole is set at stage1 by a 17.5 pF cap_cmim (C1) in series with
a 78 kohm rppd (R1) to VSS. The capacitor returns to VSS, so M7 carries a
constant current above the loop bandwidth and the diode-connected master
makes gate follow VDDA.

The pair runs in weak inversion, where its transconductance is close to
I/(n kT/q) for the least current. The op-amp's input noise and offset reach
VREF about eleven times larger, because a voltage between nodes A and B
moves I0 by that voltage over the difference of the two nodes' impedances,
about 22 kohm, into R3+R4. The wide pair and the higher tail therefore cut
the op-amp's white noise at VREF about threefold against the 32/32 pair at
2.3 uA, and its 2048 um2 of gate halves the pair's flicker noise. The load
has a third of the pair's transconductance, so it adds little noise or
offset, and its small gate lets the mirror node reach its level within a
microsecond of a PD release. The pair's cascodes and their gate bias are
gone, because the weak-inversion pair leaves too little headroom for them at
fast, 85 C.

R2 linearises M7. Without it, stage1 winds up while the leg gates slew down
after a PD release, and M7 then sinks several times the master's current,
so that VREF overshoots. R2 also divides the op-amp's gain into the leg load,
and 29 kohm is the largest value that keeps the block row opamp_gain_100hz
at 60 dB or more at every corner and crossing.

gcr_bias is a beta multiplier with a 4:1 NMOS pair (M1 and M2) in weak
inversion and a 49 kohm rppd (R1) under M2, running about 1.1 uA in each
branch at typical. The PMOS mirror (M3 and M4) is cascoded with casp, and M4
is a cascoded diode whose gate is bp. casp is made by a wide PMOS diode in
weak inversion (M9) under a PMOS diode at the density of the core cascodes
(M10), so every core leg PMOS keeps a source-drain voltage equal to the
gate-source voltage of M9. casn is made by a copy of the bp current into two
stacked NMOS diodes (M15 and M16), which set the npn collector level.

Both schematics are drawn by hand in xschem.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Direction
     - Function
   * - gcr_opamp
     - VDDA, VSS
     - supply
     - analog supply and ground
   * - gcr_opamp
     - en, en_b
     - input
     - enables at VDDA level, en high runs the cell
   * - gcr_opamp
     - inp
     - input
     - raises the sink current, tied to core node na
   * - gcr_opamp
     - inn
     - input
     - lowers the sink current, tied to core node nb
   * - gcr_opamp
     - bp
     - input
     - tail mirror gate from gcr_bias
   * - gcr_opamp
     - gate
     - output
     - leg gate node, sinks the leg master's 5.2 uA
   * - gcr_opamp
     - stage1
     - output
     - first-stage output, 0 V in power-down
   * - gcr_bias
     - VDDA, VSS
     - supply
     - analog supply and ground
   * - gcr_bias
     - en, en_b
     - input
     - enables at VDDA level, en high runs the cell
   * - gcr_bias
     - bn
     - inout
     - NMOS gate of the beta multiplier, the start-up kick enters here
   * - gcr_bias
     - bp
     - output
     - PMOS mirror gate for the op-amp tail
   * - gcr_bias
     - casp
     - output
     - gate of the core PMOS cascodes
   * - gcr_bias
     - casn
     - output
     - gate of the NMOS cascode on the npn copy

Power-down
----------

When en is low and en_b is high, bp and casp are pulled to VDDA, bn and casn
to VSS, and gate to VDDA. Inside the op-amp, stage1 and the mirror node go to
VSS.
Every branch has its own series switch (M7, M8, M11 and M14 in gcr_bias, M8
and M10 in gcr_opamp) in addition to its mirror device, whose gate is then
off. The switches in series with M2, M12 and M7 sit on the drain side, so
that those devices do not see the full rail in power-down.

Miller form
-----------

The specification asks for a plain two-stage Miller op-amp. A version with
an NMOS common-source second stage (W/L 2/4, 1.1 uA) under a cascoded PMOS
load on bp and casp, an 8 pF Miller capacitor with a 78 or 156 kohm nulling
resistor, and the pair inputs swapped for the extra inversion was built and
run. Its block benches work (opamp_ac at typical gives 81 degrees of
estimated phase margin with 156 kohm). The whole-macro wake bench on that
schematic, ``signoff sim signoff/gavcurveref.toml wake --corner typical``,
settles in 22.1 us at VREF = 1.185 V, over the 20 us of wake_time, because the
second stage multiplies the 8 pF by its gain and so slows the loop more than
the same capacitor to VSS does. The whole-macro loop and psrr benches, which start
from an operating point, find none: gmin stepping, source stepping and the
transient operating point all fail. Three changes were tried, a short
common-source device (W/L 0.5/1), a load without its cascode, and the larger
pair and load, and each still found no operating point in loop at typical.
The shunt form is therefore kept. The Miller version stands in the history
of this cell.

Running the benches
-------------------

The block benches run through the block configuration, one bench at one
corner, for example:

.. code-block:: sh

   make netlist
   signoff sim signoff/blocks.toml opamp_ac --corner slow -j 2
   signoff sim signoff/blocks.toml opamp_offset --corner slow --samples 40 -j 2

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Does
   * - opamp_ac
     - open-loop AC of gcr_opamp into the master and five legs built from kit devices, prints the gain to gate, the loop estimate and the saturation margins
   * - opamp_offset
     - unity feedback from gate to inp, prints the input offset and its share of VREF for one seed
   * - opamp_wake
     - en rising with a 1 ns edge and a 1 uA kick into bn for 1 us, prints settling times and idle currents
   * - bias_levels
     - operating point of gcr_bias with core leg replicas, prints casp, casn, the npn collector level and saturation margins
   * - bias_powerdown
     - en falling, prints the mean supply current of both cells from 100 us to 1 ms after
   * - bias_ramp
     - VDDA from 0 to 3.0 V in 10 ms with en following and 100 nA into bn

Results
-------

Every figure in this section is from the op-amp and bias schematics. The
block figures come from ``signoff sim signoff/blocks.toml BENCH --corner
NAME``, the whole-macro figures from ``signoff sim signoff/gavcurveref.toml
BENCH --corner NAME -j 1`` with the extracted gcr_core and gcr_squarer (psrr
at 3.0 V), each run on the op-amp as it is now. README.md lists the figures of
the last whole ``signoff run``.

.. list-table:: Whole macro, 32/32 pair with cascodes (before) and the pair of today (after)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Loop phase margin (deg), before
     - 62.7
     - 66.7
     - 57.4
   * - Loop phase margin (deg), after
     - 66.5
     - 66.1
     - 66.9
   * - Loop unity gain (kHz), after
     - 387
     - 402
     - 358
   * - PSRR at 100 Hz (dB), before
     - 76.9
     - 77.2
     - 76.1
   * - PSRR at 100 Hz (dB), after
     - 78.4
     - 81.2
     - 74.3
   * - PSRR at 100 kHz (dB), before
     - 16.9
     - 16.9
     - 17.0
   * - PSRR at 100 kHz (dB), after
     - 33.3
     - 33.0
     - 33.5
   * - Noise 10 Hz to 100 kHz (uV rms), before
     - 478.6
     - 451.5
     - 512.0
   * - Noise 10 Hz to 100 kHz (uV rms), after
     - 161.6
     - 153.3
     - 170.9
   * - Noise 0.1 to 10 Hz (uV rms), before
     - 52.9
     - 49.8
     - 57.4
   * - Noise 0.1 to 10 Hz (uV rms), after
     - 41.3
     - 40.8
     - 41.9
   * - Box TC (ppm/C), after
     - 2.47
     - 15.4
     - 5.30
   * - VREF at 27 C (V), after
     - 1.1875
     - 1.1931
     - 1.1841

The before figures are those of the CI sign-off of the previous op-amp. The
supply current at typical is 41.0 uA, and the power-down current at fast
2.35 nA (supply bench, every corner).

.. list-table:: Block figures
   :header-rows: 1

   * - Figure
     - Bench
     - Value
   * - Input offset sigma, 40 seeds, slow
     - opamp_offset
     - 0.215 mV
   * - VREF sigma share, 40 seeds, slow
     - opamp_offset
     - 2.45 mV
   * - Input offset sigma, 20 seeds, typical
     - opamp_offset
     - 0.243 mV
   * - Gain at 100 Hz, worst of 15 corners
     - opamp_ac
     - 61.1 dB (ff, res wcs, hbt bcs)
   * - Estimated phase margin, worst of 15 corners
     - opamp_ac
     - 87.0 degrees
   * - Smallest saturation margin, worst of 15 corners
     - opamp_ac
     - 0.166 V (sf, 3.6 V, 85 C)
   * - Op-amp current including M7, typical
     - opamp_wake
     - 11.2 uA
   * - Bias current, typical
     - opamp_wake
     - 4.86 uA
   * - Loop to 1%, worst of three corners
     - opamp_wake
     - 14.0 us (slow)

opamp_vref_sigma_share multiplies the offset by 11.4, the gain from Vos to
VREF that the error model fits at slow, -20 C. It is larger than (R3+R4)/R2,
about 8.4, because Vos also moves the current through R1B and with it VBE1.

Open points
-----------

After a PD release VREF still overshoots for a few microseconds, to 1.56 V at
slow (wake bench, extracted cells), because stage1 winds up while the leg
gates slew to their threshold. doc/failures.rst lists the attempts.

The current spike when en falls reaches 160 to 310 uA for a few microseconds
(ipd_peak_ua in the supply bench), because the clamps pull the leg gates and
casp to VDDA.
