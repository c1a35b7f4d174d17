Op-amp and bias
===============

Design
------

gcr_opamp holds node A and node B of the core equal. It is the plan's
two-stage Miller op-amp. Its first stage is a PMOS pair (M1 and M2, W/L
256/8, 16 fingers) on a 6.9 uA tail (M9, three 4/10 devices on bp) with an
NMOS mirror load (M5 and M6, W/L 30/30). The second stage is a common-source
NMOS (M7, W/L 12/4) on a 9.2 uA PMOS load (M12, four 4/10 devices on bp), and 12 pF of
cap_cmim (C1) in series with a 78 kohm rppd nulling resistor (R1) run from
its output o2 back to stage1. o2 drives M18 (W/L 96/4, 8 fingers), whose
source returns to VSS through a 59 kohm rppd (R2) and whose drain sinks the
leg master's 5.2 uA from gate through the series switch M8. The second stage
inverts, so the pair's inputs are crossed. Raising inp above inn still
raises the current in M18 and lowers gate, so inp is tied to node A.

The Miller loop closes around M7, whose output o2 is referred to VSS, and not
around the leg gates. gate is set by the diode-connected master and so
follows VDDA above the loop bandwidth, which keeps the supply rejection at
100 kHz.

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

R2 linearises M18, so that a step of o2 changes the master's current by about
that step over 59 kohm. The second stage runs at 9.2 uA so that o2 slews at
about 0.8 V/us into the Miller capacitor and follows the loop through the
start, and M7 runs at the current density of the mirror load, so that stage1
sits at the level of the mirror node and the pair sees no systematic offset
from its drain voltages. Together with the start-up's pre-bias of the leg
gates (doc/blocks/squarer_pdshift.rst), this lets VREF rise to its final
level after a PD release without overshoot at the three locked corners, with
2 pF on VREF. It does
not hold at every crossing. At ss_rbcs_hwcs, slow MOS with best-case passives and
worst-case bipolars, VREF peaks at 1.2164 V after a release and settles at
1.1957 V, 21 mV lower (``signoff sim signoff/blocks.toml wake --corner ss_rbcs_hwcs`` on the schematics at commit 2169944, with the wake bench added to a scratch copy of that configuration, which does not hold it). The peak stays inside the 1.10 to 1.30 V
range of the wake_peak row.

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
to VSS, and gate to VDDA. Inside the op-amp, stage1, o2 and the mirror node
go to VSS. Every branch has its own series switch (M7, M8, M11 and M14 in
gcr_bias, M8, M10, M11 and M16 in gcr_opamp) in addition to its mirror
device, whose gate is then off. The switches in series with M2 and M12 of
gcr_bias and with M18 of gcr_opamp sit on the drain side, so that those
devices do not see the full rail in power-down.

Shunt form
----------

Until the pair was redesigned, gcr_opamp used the plan's alternative, a
capacitor from stage1 to VSS, because the Miller form found no operating
point. That Miller version had a 32/32 pair with cascodes, an NMOS
common-source second stage (W/L 2/4, 1.1 uA) under a cascoded PMOS load and
8 pF with a 78 or 156 kohm nulling resistor. It woke in 22.1 us at typical,
and the loop and psrr benches found no operating point with a shorter
common-source device, a load without its cascode or a larger pair and load.

With the weak-inversion pair, both forms work. The plan keeps the shunt
form only if the Miller form misses a binding row, and the Miller form
meets them all, so the op-amp is now the Miller form. The shunt form that was
compared with it had 17.5 pF in series with 78 kohm from stage1 to VSS and
M18's role taken by stage1 directly, degenerated by 29 kohm, the most that
kept 60 dB of gain. Both sets of figures below come from ``signoff sim
signoff/gavcurveref.toml BENCH --corner NAME -j 1`` with the extracted
gcr_core and gcr_squarer, and from opamp_ac over the 15 corners of
signoff/blocks.toml.

.. list-table:: Shunt form against the Miller form (typical, slow, fast)
   :header-rows: 1

   * - Figure
     - Shunt form
     - Miller form
   * - Loop phase margin (deg)
     - 66.5, 66.1, 66.9
     - 80.5, 87.2, 72.4
   * - PSRR at 100 Hz (dB)
     - 78.4, 81.2, 74.3
     - 89.3, 89.3, 91.2
   * - PSRR at 100 kHz (dB)
     - 33.3, 33.0, 33.5
     - 34.3, 33.0, 36.2
   * - Wake to 0.5% (us)
     - 12.5, 15.6, 9.9
     - 9.4, 12.0, 6.5
   * - Highest VREF after a PD release, 2 pF on VREF (V)
     - 1.19, 1.19, 1.18 (no overshoot)
     - 1.19, 1.19, 1.19 (no overshoot)
   * - Noise 10 Hz to 100 kHz (uV rms)
     - 161.6, 153.3, 170.9
     - 165.0, 156.0, 174.8
   * - Noise 0.1 to 10 Hz (uV rms)
     - 41.3, 40.8, 41.9
     - 41.3, 40.8, 42.0
   * - Op-amp gain at 100 Hz, worst of 15 corners (dB)
     - 61.1
     - 67.2

The wake figures of both forms include the start-up's pre-bias of the leg
gates. With it and 2 pF on VREF, neither form overshoots after a PD release at
the locked corners. The Miller form
wakes faster, rejects the supply better at 100 Hz and has more gain, at the
cost of 9.2 uA in its second stage, and the shunt form is a little quieter.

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
at 3.0 V), each run on the op-amp as it is now. The before figures are those
of the CI sign-off of the previous op-amp. README.md lists the figures of the
last whole ``signoff run``.

.. list-table:: Whole macro, 32/32 pair with shunt compensation (before) and the Miller op-amp of today (after)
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
     - 80.5
     - 87.2
     - 72.4
   * - Loop unity gain (kHz), after
     - 169
     - 153
     - 184
   * - PSRR at 100 Hz (dB), before
     - 76.9
     - 77.2
     - 76.1
   * - PSRR at 100 Hz (dB), after
     - 89.3
     - 89.3
     - 91.2
   * - PSRR at 100 kHz (dB), before
     - 16.9
     - 16.9
     - 17.0
   * - PSRR at 100 kHz (dB), after
     - 34.3
     - 33.0
     - 36.2
   * - Wake to 0.5% (us), before
     - 13.8
     - 16.7
     - 13.4
   * - Wake to 0.5% (us), after
     - 9.4
     - 12.0
     - 6.5
   * - Highest VREF after a PD release (V), before
     - 3.06
     - 2.78
     - 3.34
   * - Highest VREF after a PD release (V), after
     - 1.187
     - 1.192
     - 1.187
   * - Noise 10 Hz to 100 kHz (uV rms), before
     - 478.6
     - 451.5
     - 512.0
   * - Noise 10 Hz to 100 kHz (uV rms), after
     - 165.0
     - 156.0
     - 174.8
   * - Noise 0.1 to 10 Hz (uV rms), before
     - 52.9
     - 49.8
     - 57.4
   * - Noise 0.1 to 10 Hz (uV rms), after
     - 41.3
     - 40.8
     - 42.0
   * - VREF at 27 C (V), after
     - 1.1873
     - 1.1930
     - 1.1838

The box TC at typical is 2.54 ppm/C, the supply current at typical 48.6 uA
and the power-down current at fast 2.62 nA (vref_temp and supply benches).
The op-amp draws 18.8 uA at typical, more than the plan's 8 uA, for the
noise of its pair and the slew of its second stage, and the macro stays well
within the specification's 80 uA.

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
     - 67.2 dB (slow)
   * - Estimated phase margin, worst of 15 corners
     - opamp_ac
     - 105.3 degrees (ff, 3.0 V, 85 C)
   * - Smallest saturation margin, worst of 15 corners
     - opamp_ac
     - 0.166 V (sf, 3.6 V, 85 C)
   * - Op-amp current including M18, typical
     - opamp_wake
     - 18.8 uA
   * - Bias current, typical
     - opamp_wake
     - 4.86 uA
   * - Loop to 1%, worst of three corners
     - opamp_wake
     - 10.5 us (slow)

opamp_vref_sigma_share multiplies the offset by 11.4, the gain from Vos to
VREF that the error model fits at slow, -20 C. It is larger than (R3+R4)/R2,
about 8.4, because Vos also moves the current through R1B and with it VBE1.

Open points
-----------

The current spike when en falls reaches 160 to 310 uA for a few microseconds
(ipd_peak_ua in the supply bench), because the clamps pull the leg gates and
casp to VDDA.
