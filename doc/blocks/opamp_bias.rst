Op-amp and bias
===============

Design
------

gcr_bias is a beta multiplier with a 4:1 NMOS pair (M1 and M2) in weak
inversion and a 49 kohm rppd resistor (R1) under M2. It runs about 1.1 uA in
each branch at the typical corner. The PMOS mirror (M3 and M4) is cascoded
with casp, and M4 is a cascoded diode whose gate is bp. The op-amp tail
copies its current from bp.

casp is made by a stack from VDDA of a wide PMOS diode in weak inversion
(M9) and a PMOS diode at the current density of the core cascodes (M10),
fed by a copy of M1. The second diode cancels the cascode's own gate-source
voltage, so every core leg PMOS is left with a source-drain voltage equal to
the gate-source voltage of M9 (about 0.85 V). casp therefore follows VDDA
and sits about 1.9 V below it at typical, a little lower than the 1.7 V the
plan suggests, because that leaves at least 0.32 V of saturation margin on
every leg PMOS at every corner. The output leg's cascode keeps at least
0.74 V of margin with its drain at 1.30 V and VDDA at 3.0 V.

casn is made by a copy of the bp current into an NMOS diode at the density
of the npn copy's cascode (M15) stacked on a second NMOS diode (M16). The
second diode sets the npn collector level, which stays between 0.79 and
0.86 V over the corners that were run.

gcr_opamp has a PMOS input pair (M1 and M2, W/L 10/10) with PMOS cascodes
(M3 and M4) and an NMOS mirror load (M5 and M6, W/L 16/50). The cascode
gate vc is set by a long PMOS diode (M11) from the tail, so it follows the
input common mode. The second stage is M7, whose drain sinks the leg
master's current from gate through the series switch M8. Raising inp above
inn raises the current in M7 and lowers gate.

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
     - input that raises the second-stage current, tied to core node na
   * - gcr_opamp
     - inn
     - input
     - input that lowers the second-stage current, tied to core node nb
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
     - first-stage output, read by the start-up; 0 V in power-down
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
     - NMOS gate of the beta multiplier, start-up kick enters here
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

Compensation
------------

The dominant pole is set at the first-stage output stage1 by an 8 pF cap_cmim
(C1) in series with a 78 kohm rppd (R1) to VSS. R1 adds a zero near
250 kHz that keeps the phase margin above 84 degrees.

The capacitor returns to VSS and is not a Miller capacitor to gate. At
typical the leg master has a transconductance of 11.5 uS and M7 has
29.9 uS. With a Miller capacitor, gate would be tied to o1 above the loop
bandwidth, and M7 would act as a diode to VSS beside the master. gate
would then follow VDDA by only 11.5 / (11.5 + 29.9), which is 28%, so every
leg would see 72% of the supply ripple on its gate-source voltage. With the
capacitor to VSS, o1 is held relative to VSS, M7 carries a constant
current, and the diode-connected master makes gate follow VDDA. The cost is
capacitor area, because a Miller capacitor would have been smaller by about
the second-stage gain of 3.6.

Changes since the block runs
----------------------------

After the block runs below, the leg master was made the size of a leg, so M7 sinks 5.2 uA instead of 2.6 uA and is now W/L 24/4 with two fingers, at the same current density. The input pair M1 and M2 grew from 10/10 to 20/20 to cut the VREF spread of the mismatch row. The first-stage output o1 was renamed stage1 and brought out as a port for the start-up. The ports table above is up to date. Of the figures below, opamp_ac and opamp_offset were run again with the new sizes (``make blocks``): the gain from inp - inn to gate at 100 Hz is 68.9 dB at typical and 68.7 dB at ff, 85 C, 3.0 V, loop_gain_estimate crosses unity at 163 kHz with 94 degrees of phase margin at typical, and the offset sigma over seeds 1 to 20 is 0.53 mV (0.84 mV with the 10/10 pair). The other figures come from the earlier sizing, and the whole macro's own benches now stand for them (doc/design_review.rst).

Power-down
----------

When en is low and en_b is high, bp and casp are pulled to VDDA, bn and
casn are pulled to VSS, and gate is pulled to VDDA. Inside the op-amp o1,
d1 and vc go to VSS. Every branch has its own series switch (M7, M8, M11
and M14 in gcr_bias, M8 and M10 in gcr_opamp) in addition to its mirror
device, whose gate is then off. The switches in series with M2, M12 and M7
sit on the drain side, so that those devices do not see the full rail in
power-down.

Running the benches
-------------------

The schematics are written by xschem/gcr_opamp.py and xschem/gcr_bias.py, so you change a device there and rerun the script. Netlist both cells first:

.. code-block:: sh

   mkdir -p $HOME/.xschem build/netlist
   for cell in gcr_opamp gcr_bias; do
     xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
       --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
       -o build/netlist xschem/$cell.sch
   done

Then run a bench at a corner, for example:

.. code-block:: sh

   python3 scripts/blockrun.py benches/blocks/opamp_ac.sp --corner fast --vdd 3.0

The offset figure comes from 20 mismatch seeds of the unity-feedback bench
at typical. This loop prints each offset and then the sigma:

.. code-block:: sh

   for n in $(seq 1 20); do
     python3 scripts/blockrun.py benches/blocks/opamp_offset.sp --corner typical \
       --seed $n --tag _seed$n | grep offset_mv
   done | awk '{print; x[NR]=$3; s+=$3} END {m=s/NR; for (i=1; i<=NR; i++) v+=(x[i]-m)^2;
     printf "offset_sigma_mv = %.3f\n", sqrt(v/(NR-1))}'

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Does
   * - bias_levels
     - operating point of gcr_bias with core leg replicas, prints casp, casn, the npn collector level and saturation margins
   * - opamp_ac
     - open-loop AC of gcr_opamp into the master and five legs built from kit devices, prints the gain to gate and loop_gain_estimate
   * - opamp_offset
     - unity feedback from gate to inp, prints the input offset for one seed
   * - opamp_wake
     - en rising with a 1 ns edge and a 1 uA kick into bn for 1 us, prints settling times and idle currents
   * - bias_ramp
     - VDDA from 0 to 3.0 V in 10 ms with en following and 100 nA into bn
   * - bias_powerdown
     - en falling, prints the mean supply current of both cells from 100 us to 1 ms after

Results
-------

Every figure below was printed by the bench named beside it, on the
schematic. The corner names are those of blockrun. A crossing is written as
process, supply and temperature.

.. list-table:: Running point at typical (tt, 3.3 V, 27 C)
   :header-rows: 1

   * - Figure
     - Bench
     - Value
     - Budget
   * - Op-amp current including the 2.6 uA of M7
     - opamp_wake
     - 5.42 uA
     - at most 8 uA
   * - Bias current
     - opamp_wake
     - 4.86 uA
     - at most 6 uA
   * - Offset sigma, 20 seeds
     - opamp_offset
     - 0.84 mV (mean -0.18 mV, worst seed 7 at -3.30 mV)
     - at most 1 mV
   * - casp below VDDA
     - bias_levels
     - 1.88 V
     - about 1.7 V
   * - casn
     - bias_levels
     - 1.76 V
     - about 1.8 V

.. list-table:: Gain and loop estimate (opamp_ac)
   :header-rows: 1

   * - Corner
     - Gain at 100 Hz (dB)
     - loop_gain_estimate at 100 Hz (dB)
     - Unity crossing (kHz)
     - Phase margin (deg)
   * - tt, 3.3 V, 27 C
     - 69.0
     - 62.7
     - 165
     - 92
   * - ss, 3.0 V, -20 C
     - 68.0
     - 62.3
     - 151
     - 97
   * - ff, 3.6 V, 85 C
     - 68.8
     - 61.7
     - 175
     - 86
   * - ff, 3.0 V, 85 C
     - 68.8
     - 61.7
     - 171
     - 86
   * - ss, 3.0 V, 85 C
     - 67.6
     - 60.0
     - 119
     - 95
   * - ff, 3.6 V, -20 C
     - 70.3
     - 65.0
     - 222
     - 88
   * - ff, 3.0 V, -20 C
     - 70.2
     - 64.9
     - 215
     - 88

.. list-table:: Bias levels and headroom (bias_levels, opamp_ac)
   :header-rows: 1

   * - Corner
     - VDDA minus casp (V)
     - casn (V)
     - npn collector (V)
     - Leg PMOS margin (V)
     - Output cascode margin (V)
     - Worst op-amp margin (V)
   * - tt, 3.3 V, 27 C
     - 1.88
     - 1.76
     - 0.82
     - 0.43
     - 1.09
     - 0.14
   * - ss, 3.0 V, -20 C
     - 2.05
     - 1.87
     - 0.86
     - 0.51
     - 0.74
     - 0.24
   * - ff, 3.6 V, 85 C
     - 1.68
     - 1.65
     - 0.79
     - 0.33
     - 1.43
     - 0.01
   * - ss, 3.0 V, 85 C
     - 1.88
     - 1.80
     - 0.83
     - 0.37
     - 0.78
     - 0.04
   * - ff, 3.6 V, -20 C
     - 1.84
     - 1.70
     - 0.81
     - 0.46
     - 1.41
     - 0.23

.. list-table:: Wake, start and power-down
   :header-rows: 1

   * - Corner
     - Bias to 1% (us, opamp_wake)
     - gate 0.2 V below VDDA from en (us, opamp_wake)
     - Loop to 1% (us, opamp_wake)
     - Ramp start at VDDA (V, bias_ramp)
     - Leakage (nA, bias_powerdown)
   * - tt, 3.3 V, 27 C
     - 4.9
     - 3.7
     - 9.0
     - 1.13
     - 0.002
   * - ss, 3.0 V, -20 C
     - 7.6
     - 6.1
     - 12.8
     - 1.21
     - 0.001
   * - ff, 3.6 V, 85 C
     - 2.4
     - 1.9
     - 3.8
     - 1.03
     - 0.12
   * - ss, 3.0 V, 85 C
     - 2.0
     - 4.1
     - 12.9
     - 1.17
     - 0.004
   * - ff, 3.6 V, -20 C
     - 4.0
     - 3.0
     - 6.3
     - 1.08
     - 0.02

Open points
-----------

The gain at 100 Hz at ff, 85 C and 3.0 V is 68.8 dB, short of the 70 dB
that the plan asks for. The capacitor was sized to keep the unity crossing
of loop_gain_estimate near 200 kHz at ff and -20 C, where it is still
222 kHz. A larger capacitor would lower both figures.

The bias does not reach 99% of its current within 2 us after en except at
ss and 85 C. The figure is taken from the bias supply current with a 1%
band, which also catches the charge drawn when the op-amp wakes. The
op-amp leaves its power-down levels within 4 us of en only at the fast
corners and at typical.

M12, the sink that sets the op-amp cascode gate vc, leaves saturation when
the input common mode is low or the corner is hot (down to -0.26 V of
margin at ff, 85 C). It only biases vc and is not counted in the worst
op-amp margin. At ss, 3.0 V and -20 C its margin is -0.02 V.

Stress in power-down was not checked. The cascodes M5 and M6 of gcr_bias
and the input pair of gcr_opamp may see more than 3.3 V between two
terminals at VDDA of 3.6 V while powered down.

The current spike when en falls reaches 110 to 220 uA for a few
microseconds (ipd_peak_ua in bias_powerdown), because the clamps pull the
leg gates and casp to VDDA.
