Op-amp and bias
===============

Design
------

gcr_opamp holds node A and node B of the core equal. Its first stage is a
PMOS pair (M1 and M2, W/L 32/32) with PMOS cascodes (M3 and M4) and an NMOS
mirror load (M5 and M6, W/L 24/75). The cascode gate vc is set by a long
PMOS diode (M11) from the tail, so it follows the input common mode. The
first-stage output stage1 drives M7, whose drain sinks the leg master's
5.2 uA from gate through the series switch M8. Raising inp above inn raises
the current in M7 and lowers gate, so inp is tied to node A.

The dominant pole is set at stage1 by an 8 pF cap_cmim (C1) in series with a
78 kohm rppd (R1) to VSS. The capacitor returns to VSS, so M7 carries a
constant current above the loop bandwidth and the diode-connected master
makes gate follow VDDA.

The pair and its load are sized for offset. An op-amp offset Vos moves VREF
by (R3+R4)/R2 times Vos, about 9.1 Vos, and the VREF mismatch budget leaves
the op-amp at most 3 mV of VREF sigma at slow, 3.0 V, -20 C, which is
0.33 mV of input offset sigma. The pair grew from 20/20 to 32/32 and the load
from 16/50 to 24/75. The load keeps its W/L of 0.32 so that stage1 and d1 keep
their headroom, and only its area grows. The larger pair also lowers the
flicker noise that the pair and its load add at VREF.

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
to VSS, and gate to VDDA. Inside the op-amp stage1, d1 and vc go to VSS.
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

Every figure is from the schematic. The whole-macro figures come from
``signoff sim signoff/gavcurveref.toml BENCH --corner NAME -j 2`` (psrr at
3.0 V), the block figures from ``signoff sim signoff/blocks.toml``. The
whole-macro figures below were taken with the core of the first circuit (8
and 64 bipolars and the mixed fingers), before the core's new units were
merged. With every cell as it is now, ``signoff run`` gives 62.8, 66.8 and
57.6 degrees of phase margin, 77.3, 77.6 and 76.3 dB at 100 Hz, 17.1, 17.1
and 17.3 dB at 100 kHz and 13.7, 16.6 and 13.3 us of wake at typical, slow
and fast, as README.md lists. The block figures are the same in both.

.. list-table:: Whole macro, before (20/20 pair, 16/50 load) and after (32/32, 24/75)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Loop phase margin (deg), before
     - 93.1
     - 95.9
     - 88.9
   * - Loop phase margin (deg), after
     - 77.9
     - 80.1
     - 74.1
   * - Loop unity gain (kHz), before
     - 167
     - 159
     - 171
   * - Loop unity gain (kHz), after
     - 135
     - 125
     - 141
   * - PSRR at 100 Hz (dB), before
     - 79.1
     - 80.1
     - 77.2
   * - PSRR at 100 Hz (dB), after
     - 77.5
     - 77.8
     - 76.6
   * - PSRR at 100 kHz (dB), before
     - 24.0
     - 23.8
     - 24.4
   * - PSRR at 100 kHz (dB), after
     - 18.4
     - 18.3
     - 18.6
   * - Wake to 0.5% (us), before
     - 10.3
     - 13.1
     - 8.3
   * - Wake to 0.5% (us), after
     - 14.1
     - 16.6
     - 12.2
   * - VREF in wake (V), after
     - 1.1855
     - 1.1903
     - 1.1814

The supply current after the change is 39.2 uA at typical and the
power-down current 2.42 nA at fast, as before.

.. list-table:: Block figures after the change
   :header-rows: 1

   * - Figure
     - Bench
     - Value
   * - Input offset sigma, 40 seeds, slow
     - opamp_offset
     - 0.297 mV
   * - VREF sigma share, 40 seeds, slow
     - opamp_offset
     - 2.70 mV
   * - Input offset sigma, 20 seeds, typical
     - opamp_offset
     - 0.295 mV
   * - Gain at 100 Hz, worst of 15 corners
     - opamp_ac
     - 68.0 dB
   * - Estimated phase margin, worst of 15 corners
     - opamp_ac
     - 75.1 degrees
   * - Op-amp current including M7, typical
     - opamp_wake
     - 8.02 uA
   * - Bias current, typical
     - opamp_wake
     - 4.86 uA
   * - Loop to 1%, worst of three corners
     - opamp_wake
     - 16.6 us (slow)
   * - Leakage, fast
     - bias_powerdown
     - 0.114 nA

Open points
-----------

The larger pair cost the stretch PSRR at 100 kHz about 5.5 dB and the wake
about 3.5 us, because its gate capacitance loads nodes A and B.

M3 leaves saturation at sf, 3.6 V, 85 C (-25 mV in opamp_ac) and has 14 mV
of margin at ff, 85 C. M12, the sink that sets vc, is out of saturation at
every corner, down to -0.26 V at ff, 85 C. It only biases vc.

The current spike when en falls reaches 140 to 170 uA for a few microseconds
(ipd_peak_ua in bias_powerdown), because the clamps pull the leg gates and
casp to VDDA.
