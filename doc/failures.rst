Design failures
===============

Each note gives the failure as it was seen, its cause and the fix that is now in the design.

First-order balance left a rising VREF
--------------------------------------

The first sizing of R1 against R2 (ratio 8.54) made the core's leg current I0 flat over temperature, as the plan suggested. VREF still rose by 212 uV/K in a temperature sweep of the core with an ideal loop in the testbench, 180 ppm/C over the range. VREF is I0 times R3+R4, and rppd has a first-order coefficient near 170 ppm/K, so a flat I0 gives a VREF that follows the resistor. The ratio is now set for a flat VREF instead, which leaves I0 falling by about 170 ppm/K. R1 is 55.5 units against 8 units of R2 (ratio 6.94), with the squarer's linear term taken into account.

Loop sign with a current-sinking op-amp output
-----------------------------------------------

The op-amp's second stage sinks the leg master's current, so raising its output current lowers the leg gates and raises every leg current. With the input that raises that current tied to node B, as in a core whose op-amp drives the PMOS gates directly, the loop had positive feedback. A run of the core and start-up with a behavioural first stage in the testbench ran to VREF = 3.48 V. The input that raises the sink current is now tied to node A (na), which is the negative-feedback sign for this core, because node B moves more than node A for the same change of leg current.

Start-up kick on the leg gates latched a wrong state
-----------------------------------------------------

The first start-up pulled the leg gates down with an NMOS driven by a kick node that stayed high while the op-amp's first-stage output was low. When the legs overshot, the op-amp lowered its first stage to cut the current, which kept the kick on, and the macro settled at VREF = 3.0 V with the kick carrying the legs. A weaker kick of 0.6 uA on the leg gates left the core in its dead zone instead, with node A at 0.23 V, both diodes off and nodes A and B equal, where only the op-amp's offset decides. Both runs used the core and start-up with a behavioural first stage in the testbench. The kick now injects about 1 uA directly into node A, which lifts node A above node B by some 0.2 V whatever the offset, so the op-amp always turns the legs on.

Start-up sense released the kick in the dead zone
-------------------------------------------------

The next start-up stopped its kick as soon as a replica of the op-amp's second stage conducted a twelfth of the pull-up current. In the whole macro at the typical corner (wake bench) this happened with the second stage at about 0.5 uA, while both diodes were still off. The core then crept along at VREF = 0.25 V with nodes A and B equal. The sense now mirrors a quarter of IPTAT from the squarer's input diode and stops the kick once IPTAT passes about 0.6 uA. IPTAT is zero in the dead zone and 1.7 to 2.4 uA when the core runs, so the sense has a margin of about three either way.

Bias kick on bp could not start the bias
----------------------------------------

The bias was first kicked by pulling bp, its PMOS mirror gate, towards VSS. The beta multiplier's PMOS branches are cascoded with casp, and casp is only pulled down once the NMOS side of the bias conducts. With bn at VSS, casp stayed at VDDA, the cascodes stayed off and the kick had no effect, so VREF stayed at 0 V in the wake bench. The kick now sources about 0.6 uA into bn, which starts the NMOS side and casp together.

Op-amp first stage not on its port
----------------------------------

When the stage1 port was added to gcr_opamp, the port label named a new net instead of the first-stage output o1. The start-up sense saw 0.06 V, the kick stayed on and VREF settled at 1.313 V with the kick injecting into node A. The first-stage output net is now called stage1, so the port and the net are one.

Transient stall at PD release
-----------------------------

Every PD release stopped with 'timestep too small', reported at an npn13G2 of Q1 while all the diodes were at zero current. Removing blocks one at a time showed that the cause was the node between the two 100 um halves of the start-up pull-up, which had almost no capacitance of its own and is switched by en_b through two long gates. A wire load of 5 fF on that node, which is about what its route between the two long devices adds, removed that stall. Turning off the self-heating of the npn13G2 (selft=0) and changing the integration settings had not helped, and neither is used.

The same stall came back at the fast corner in power_up, at 154.3 us, where VDDD passes 0.55 V and the level shifter flips. Again no block was at fault, and again a node without capacitance of its own was the trouble. Every bench now sets cshunt = 1e-15, which puts 1 fF from each node to ground, far below the 5 to 20 fF wire loads of the schematics. With it, power_up passed at every corner; a smaller reltol or the trapezoidal method also passed in a trial run of that case.

Operating point failed in power-down
------------------------------------

The operating point at t = 0, with PD high, failed with a singular matrix at the gate of the start-up sense. In power-down several nodes sit between two off devices and have no DC path. Every bench now sets rshunt = 1e12, which adds 1 Tohm from each node to ground. This changes the power-down current by at most 3.6 pA per node, under 1 nA for the whole macro.

First-order balance on whole units
----------------------------------

With R1 made of 56 units and R2 of 8, the whole macro at the typical corner gave a box TC of 13.3 ppm/C, almost all of it a linear slope of +15.4 uV/K with the curvature already removed. One unit of R1 moves the slope by about 28 uV/K, so whole units cannot reach the balance. R1 is now 55 units and a half unit of the same width, which gave 0.49 ppm/C in the same bench.

Miller op-amp had no operating point in the macro
-------------------------------------------------

The specification's Miller form of gcr_opamp (an NMOS common-source second stage with a cascoded PMOS load, 8 pF and a nulling resistor across it, driving the NMOS that sinks the leg master's current) ran in the wake bench, where it settled at VREF = 1.1850 V. The loop and psrr benches, which need an operating point, could not find one at the typical corner. ngspice stopped at the first iteration with a NaN from the npn13G2 temperature-limiting function, and dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed after it. A shorter common-source device, a load without its cascode, a larger input pair, nodesets at the running levels of the wake bench, more gmin and source steps, a transient operating point over 200 us and 1 Gohm shunts did not help. The cause was not found, and the macro kept the shunt form. After the op-amp's pair was moved into weak inversion without cascodes, the Miller form with a common-source stage on a plain PMOS load found its operating point at every corner and met every binding row, so the op-amp now uses it (doc/blocks/opamp_bias.rst gives both sets of figures).

Offset bench settled with the leg master off
--------------------------------------------

opamp_offset closes the op-amp in unity feedback around the leg master. In 1 of 40 seeds with the 20/20 pair, and in 5 of 40 after the pair grew to 32/32, the operating point settled with gate at VDDA and the master off, which is a second solution of that loop. The bench now sets nodesets on gate, inp and stage1 near the running point.

Power-down bench called the op-amp with eight nodes
---------------------------------------------------

bias_powerdown instantiated gcr_opamp without its stage1 port, which ngspice took as a port count error. The instance now names every port.

Parallel resistor group split by a wire's width
-----------------------------------------------

In gcr_core, an unlabelled wire that joined two bus instances of rppd took the width of the first bus pin, so the group of four units in parallel became two separate branches. The value came out the same only by chance. That wire now carries a net label (r1aq and r1bq), and netgen sees the group of four.

Larger bipolar arrays moved the balance
---------------------------------------

With Q1, Q2 and the IPTAT copy at 16, 128 and 16 instances, the unit current halved, and VREF at typical fell to 1.150 V with a slope of -52.9 uV/K. R3 was set first for VREF, because R4 times Isq has its own linear term and a later change of R3 moved the slope by 6.6 uV/K. R1 was then set for the slope, at 115.75 units.

Core 2 Ia cascode out of saturation at slow
-------------------------------------------

At slow, the cascode XMI2C of the 2 Ia leg was 67 mV out of saturation. The squarer's sum diode M53 held ia2 only 0.89 V under VDDA. M53 and M54 are now 4/20, which puts ia2 about 1.1 V under VDDA, and the output cascode M55 has its own gate bias from a long diode M56 fed with a tenth of IPTAT by M57. The smallest margin of the stack is now 0.113 V.

Start-up sense over its current budget
--------------------------------------

The start-up sense copied a quarter of IPTAT and drew 0.67 uA at typical against its 0.5 uA. A sense of 1/14 with MS at 2/4 drew 0.42 uA, but the vref_temp operating point at typical then failed at -20 C with 'timestep too small'. A sense of 1.5/14 drew 0.54 uA. The sense is now 1.2/14 with MS at 1.5/4, which draws 0.47 uA and keeps the release near 0.6 uA of IPTAT.

Power-up stall at fast when the enables switched
------------------------------------------------

The stress run's power-up sequence at fast stopped with 'timestep too small' at an npn13G2 of the IPTAT copy, 154.3 us in, where VDDD passes about 0.55 V and the level shifter flips. It is the stall that power_up of the first circuit met at fs, 3.6 V, -20 C. The last inverters of gcr_pdshift switched en and en_b in a few ns, and so switched every gate of the macro at once while the bipolars were at zero current. Those inverters are now 1/8, which gives edges of 20 to 80 ns, and the stress run at fast and power_up at every corner and crossing run through.

Nodes kicked past the rails at the enable edges
-----------------------------------------------

The stress run found the node between the two 0.3/100 PMOS of the start-up pull-up at -13 V and the sources of the op-amp's long input pair and of the squarer's long output mirror kicked 1 to 4 V past the rails, all at edges of the enables or of PD. The quasi-static charge model of a long channel takes its whole inversion charge from its terminals at the edge, and these nodes have a few fF of their own. The kit's non-quasi-static model of the pull-up devices cut the swing from 12.9 V to 5.4 V. This is not mended yet, and the stress rows stand in signoff/pending.

Headroom bench stalled in gmin stepping at slow
-----------------------------------------------

After the cells were merged, squarer_headroom found no operating point at slow, stalling in gmin stepping, while psrr found one for the same macro at the same corner. The bench now sets nodesets on VREF, nodes A and B and the leg gates.

npn13G2 array too dense for the pSD spacing
-------------------------------------------

The first gcr_core array set the npn13G2 units at a 7.0 um pitch, and the kit's DRC deck reported 204 pSD.b errors, because the pSD of neighbouring units lay 0.30 um apart against the 0.31 um rule. The units now sit at a 7.1 um pitch across the rows.

Metal2 under the minimum area at a small switch
-----------------------------------------------

The Metal2 landing on the bottom gate contact of MPG, the 1/0.5 PD switch of gcr_core, was under the 0.144 um2 minimum area (M2.d). That landing is now drawn longer.

Delta-VBE sweep too slow on the extracted core
----------------------------------------------

The cell's own delta-VBE testbench swept the leg gates in 0.5 mV steps, and on the extracted netlist of gcr_core each point took about 0.5 s, about 10 minutes a corner. It now sweeps in 5 mV steps over the window where na and nb balance, and the figure moves by less than 0.001% at every corner.

Source resistance tilted the squarer's own ratio
------------------------------------------------

The testbench of gcr_squarer's own row first fed Ia and 2 Ia through 200 Mohm, and K_eff came out at 1.276 against about 1.243 in the block testbench. The source resistors added about 9 nA to Ia but only about 5 nA to 2 Ia, and Isq is the difference of the loop currents and 2 Ia, so the imbalance showed up in full. The sources are now 1 Gohm, about what a cascoded leg gives.

Rule measurement hid the gap between two wide lines
---------------------------------------------------

The first wide-metal spacing measurement used a shielded separation check, and two wide Metal2 lines 0.23 um apart gave no violation, because the edge of each wide part lies on the edge of its own line and hides the gap. The check now runs without shielding, and a test case with two wide lines covers it.

VREF overshoot after PD release
-------------------------------

The datasheet's wake plot showed VREF rising to 3.06 V at typical, 2.78 V at slow and 3.34 V at fast for about 4 us after each PD release, before the loop brings it to 1.19 V (wake runs of the CI sign-off on the extracted gcr_core and gcr_squarer). A diagnosis run of the wake testbench with the op-amp's inner nets saved showed the cause. The mirror node of the first stage, clamped to VSS in power-down, charged the 3600 um2 of gate of the 24/75 load with the 1.15 uA of one pair device and took about 4 us to reach its level. Until then M6 sank nothing, stage1 rose with the whole tail current whatever the inputs said, and the second stage pulled the leg gates far below their settled level once the core started. The op-amp now has a 30/30 load and a 6.9 uA tail, and its mirror node settles within a microsecond. The same release peaked at 1.24 V at typical and 1.31 V at slow with the second stage degenerated by 59 kohm.

A smaller overshoot remains, because stage1 winds up while the second stage pulls the leg gates down through their first volt, where the legs carry no current and the loop is open. More degeneration of the second stage cuts it, but the degeneration also divides the op-amp's gain into the leg load, and the block row opamp_gain_100hz (at least 60 dB) allows 29 kohm at most, which leaves a peak of 1.56 V at slow. These attempts were run with the extracted cells unless marked, and none met the 1.30 V of wake_peak while keeping the other rows.

=============================================================== ============ =============================================
Attempt (second stage, stage1 network)                          Peak at slow Cost
=============================================================== ============ =============================================
59 kohm under M7 96/4, 16 pF                                    1.306 V      gain 57.1 dB at typical, under 60 dB
69 kohm under M7 96/4, 16 pF, schematic                         1.244 V      M2 out of saturation at fast, loop gain 23 dB
59 kohm under M7 96/4, 20 pF                                    1.253 V      wake 20.3 us at slow, over 20 us
49 kohm under M7 48/4, 16 pF, zero resistor 150 kohm, schematic 1.305 V      wake 24.6 us at slow
49 kohm under M7 48/4, 16 pF, zero resistor 20 kohm, schematic  1.72 V       worse
29 kohm, 17.5 pF, and 2 pF from stage1 to the leg gates         2.02 V       worse
59 kohm, 16 pF, pair 384/12                                     1.47 V       more gate on nodes A and B
59 kohm, 16 pF, pair 384/12, load 30/60                         1.69 V       slower mirror node
29 kohm under M7 96/4, 17.5 pF, the shunt form kept for a while 1.56 V       none, gain 61.1 dB at the worst corner
=============================================================== ============ =============================================

The op-amp then moved to the plan's Miller form, whose second stage drives a sink degenerated by 59 kohm. Its gain into the leg load is at least 67 dB, but its output o2 winds up in the same way, and VREF peaks at 2.15, 2.27 and 1.88 V at typical, slow and fast (wake bench, extracted cells). Three Miller variants at slow gave 2.54 V with 12 pF and 44 kohm, 2.17 V with 22 pF and 59 kohm at a wake of 24.4 us, and 2.01 V with 16 pF and 78 kohm at a wake of 20.9 us. A replica clamp on o2, a diode-connected eighth of the sink over eight times its resistor, left 2.56 V at typical with 16 pF and 29 kohm and made the loop unstable with a 1.15 uA load. Two changes together removed the overshoot. The start-up now pre-biases the leg gates to the legs' threshold while its kick is on (doc/blocks/squarer_pdshift.rst), which shortens the time in which the loop is open, and the op-amp's second stage runs at 9.2 uA instead of 2.3 uA, so that o2 slews about four times faster and follows the loop. With the shunt form, the pre-bias alone took the peak from 1.47, 1.56 and 1.31 V to the final level at every corner. With the Miller form it left 2.13, 2.24 and 1.37 V until the second stage was made faster, after which VREF rises to its final level at typical, slow and fast (wake bench, extracted cells).

Device totals of the noise summary were wrong
---------------------------------------------

With pts_per_summary, ngspice prints a total for each device beside its noise sources. For the kit's compiled models of the sg13_hv MOS and of rppd that total was wrong, with 62.8 mV given for the op-amp's XM1 while its sources summed to 182 uV. The sources themselves add up to onoise_total. The noise post code now sums each device's sources, adds both of the two flicker entries that ngspice lists for each MOS, and fails when the shares do not make up the total within 1%.

Op-amp noise from a pair in strong inversion
--------------------------------------------

The first noise run gave 478.6 uV from 10 Hz to 100 kHz at typical against the plan's 150 uV, with the op-amp's pair, its load and the bias resistor as the largest contributors. The 32/32 pair ran at W/L 1 in strong inversion on 1.15 uA a side, so its transconductance was about 8 uS, no more than that of the 24/75 load, and the cascode gate generator passed the bias current's noise into the first stage. The pair is now 256/8 in weak inversion on 3.45 uA a side, with a 30/30 load and no cascodes, and the op-amp's white noise at VREF fell about threefold. The same noise run gives 161.6 uV with the shunt form and 164.9 uV with the Miller form of today (signoff run of 5cbed8a), and 41.3 uV from 0.1 to 10 Hz with either, where the core's PMOS leg mirrors now lead.

Longer leg fingers cost phase margin
------------------------------------

To cut the flicker noise and the mismatch of the core's PMOS leg mirrors, the leg unit finger was tried at 6.5/25 instead of 9/18, with about the same gate area at half the W/L, in schematic and layout (DRC clean, LVS matched 635 devices, 351.7 by 280.6 um). On the schematics the legs' share of the noise from 0.1 to 10 Hz fell from 35.0 to 30.2 uV at typical, and the mirror share of the VREF sigma (core_mirror, 40 seeds at slow) from 2.25 to 1.63 mV. The kit's flicker model grows with the inversion level, so the noise fell less than gm/I. A 4.5/36 finger left only 23 mV of saturation margin at fast, because casp fixes the mirror's source-drain voltage while its saturation voltage grows with the overdrive, and a 9/36 finger doubled the load on the leg gates (40.5 degrees of phase margin, 29.1 us of wake at typical with the earlier op-amp). With the Miller op-amp of today, the 6.5/25 finger gave 37.3 uV from 0.1 to 10 Hz at typical but cut the phase margin at fast from 55.3 to 48.5 degrees and added 3.2 us of wake at fast (schematic runs of loop, noise and wake). The core keeps its 9/18 finger, and the noise row from 0.1 to 10 Hz stands in signoff/pending.

Power-down levels of the cascode gates
--------------------------------------

The stress run at fast with the Miller op-amp, before its second stage was made faster, gave 4.14 V on the signal path, and the core's leg cascodes XMAC, XMBC, XMIAC and XMOC and the bias cascode M5 saw 3.60 V gate-drain for the whole power-down. M18 in gcr_bias pulled casp to VDDA while the nodes under the cascodes sat at VSS. At the PD edges the nodes between the leg mirrors and the cascodes were kicked 0.3 to 0.5 V above VDDA, which took drain-source up to 4.06 V at fast and 4.11 V at ss, 3.6 V, -20 C. XMNC saw 3.60 V in the same way, with M20 holding casn at VSS.

Three attempts in gcr_bias were run with ``signoff sim signoff/blocks.toml stress`` at fast and at ss_3v6_cold. None is kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Leg cascodes, fast
     - Leg cascodes, ss, 3.6 V, -20 C
     - Other rows
   * - Before, with M18 holding casp at VDDA and M20 holding casn at VSS
     - 4.06 V
     - 4.11 V
     - as on main
   * - 1. Four 0.5/40 NMOS diodes switched by en_b pull casp down against M9 and M10, and three 0.5/60 PMOS diodes switched by en pull casn up against M15 and M16
     - 3.16 V, casp at 2.88 V
     - 3.31 V, casp at 2.79 V
     - supply, wake and power_up met at fast, ipd 7.41 nA
   * - 2. As 1, with a 2/1 PMOS switch on en_b above M9 and three 0.5/40 PMOS diodes switched by en feeding casp
     - 3.16 V, casp at 2.86 V
     - ngspice stalled
     - supply met at fast, ipd 5.00 nA
   * - 3. As 2, with three 2/2 NMOS diodes as the pull-down of casp
     - 3.04 V, casp at 1.55 V
     - ngspice stalled
     - not run

The first attempt took every casp device under 3.3 V at fast, but the node above XMAC still sits at 3.31 V at ss, 3.6 V, -20 C. The second attempt was meant to bring casp to the middle of VDDA, yet casp decays with a time constant of milliseconds on a few nA and was still at 2.86 V when the VDDA ramp ended. The third attempt clamped casp at 2.34 V at the end of the ramp at ss, 3.6 V, -20 C, and the node above XMAC at 3.09 V. Both of the last two stopped the slow VDDA ramp at ss, 3.6 V, -20 C with 'timestep too small' at QC, 2.27 ms in, so their stress figure at that corner cannot be judged and they were dropped.

The first attempt left the row missed, at 4.14 V at fast and 3.93 V at ss, 3.6 V, -20 C, because the start-up's XMK1 and the squarer's devices still see more than 3.3 V, and it did so by keeping a diode path from VDDA to VSS conducting a few nA in power-down, where the plan asks that every path be open. gcr_bias therefore keeps M18 and M20, and the row stress_signal_path stands in signoff/pending with these attempts.

Slow supply ramp stalled at cold corners
----------------------------------------

After the Miller op-amp's second stage went to 9.2 uA, the slow VDDA ramp of power_up stopped with 'timestep too small' at the IPTAT copy QC, 2.1 to 2.7 ms into the ramp, at slow and at the cold crossings fs_3v0_cold, fs_3v6_cold_rwcs_hbcs, sf_3v6_cold, ss_3v6_cold and ss_rwcs_hbcs, and so did the stress run at ss, 3.6 V, -20 C. The stall came at the same instant with the trapezoidal method, and 5 fF wire loads on the op-amp's new nodes cleared it at slow but not at the crossings. With the second stage at 2.3 uA the ramp ran through, at 4.6 and 6.9 uA it stalled at one or two crossings. Capping the time step of the slow ramp at 0.5 us instead of 2 us ran all three failing crossings through with the 9.2 uA stage (power_up with ``--schematic``), so power_up and the stress deck now cap that step.

Trim code lost inside a temperature sweep
-----------------------------------------

The first trim drivers of the testbenches gated each bit with a B-source term in ``time``, so that a bench could load the code while PD was high. In the temperature sweep of vref_temp at the typical corner, VREF read 1.1432 V from -15 to 0 C and 1.1858 V elsewhere, a drop of exactly eight steps. ngspice does not hold ``time`` at zero through a DC sweep, so at those points the drivers read code 0. The load is now a PWL source, whose value at time zero is the same in every DC analysis.

Trim codes through reset took minutes
-------------------------------------

trim_codes first set each code with ``alterparam`` and ``reset``, and took 2 min 52 s at typical, because every ``reset`` reads the kit's model libraries again. With each bit's level in a source of its own, ``alter`` and a fresh operating point per code took 77 s at typical but over five minutes at slow, where every operating point needed gmin stepping. The code is now the level of one source, and one DC sweep of that source over 0 to 15 steps through every code, each point continuing from the last. The bench takes 66 s at slow with its three temperature sweeps (``signoff sim signoff/gavcurveref.toml trim_codes --corner slow --at temp=27``).

Tap nets that ngspice cannot name
---------------------------------

The taps of gcr_trim are the bus net tap[14:1] of its schematic. ngspice reads ``v(xdut.xblocks.xtrim.tap[1])`` in a ``write`` command as an index into a vector, and the trim search first stopped with "no writable vector found". The trim search now writes every node of its operating point and reads the taps from the raw file, where their names are kept whole.

Squarer output scaled by the output mirror
------------------------------------------

Once the squarer's output mirror was scaled to 2/11 for the trim branch, its block benches squarer_temp and squarer_sweep read K_eff near 0.23 against the row's 1.1 to 1.4, and the error model refused a fitted K of 0.028 as outside its plausible range. Those benches now refer the output back to A = 1 by the drawn 11/2, so that their rows judge the loop, and the model's plausible range of K includes the mirror.

Pass gates at VDDA coupled supply ripple into VREF
--------------------------------------------------

Adding the trim tree cut the supply rejection at 100 kHz and 3.0 V from 34.3, 33.0 and 36.2 dB to 27.1, 26.3 and 28.2 dB at typical, slow and fast (psrr bench, extracted core and squarer). Each pass device of the selected path has its gate driven to VDDA by a NOR gate of gcr_trimshift, so the gate capacitance of the four on devices couples VDDA ripple straight into the path and into the 2 pF at VREF. A filtered supply for the NOR pull-ups, a 0.3/100 PMOS from VDDA and 3.7 pF to VSS, brought the rejection back to 33.7 dB at typical and 32.4 dB at slow, but the filter capacitor recharged through the PMOS for tens of microseconds after every edge and trimshift_static rose to 114.9 nA at fast against 5 nA, so it was dropped (Trim bit level shifter, section Design failures). The pass devices are now 2/0.6 instead of 4/0.6, which halves the coupling and gives 29.8, 28.9 and 31.2 dB, with the highest tree resistance at 9.8 kohm against 12 kohm. The stretch row is met, but the rejection stays about 4.5 dB below its level before the tree.

Power-up stalls with a coarser step
-----------------------------------

To cut CI time, the two 300 us runs of power_up were capped at 100 ns instead of 20 ns. The run with PD high passed at all 18 corners, but the run with VDDD late stopped with 'timestep too small' at the IPTAT copy QC 154 us in, as the core woke at ff_rwcs_hbcs, and a 50 ns cap stopped in the same way at fast 153.6 us in, while 100 ns had passed there. The stall comes from the kit's HBT self-heating near zero current and depends on the steps the solver happens to take.

A later pass ran the run with VDDD late alone at ff_rwcs_hbcs with caps of 30, 40 and 50 ns, and all three ran through. With 40 ns it then ran through at all 15 corners of signoff/blocks.toml and at the three of signoff/gavcurveref.toml, and so did the slow ramp with 1 us, which had stopped at slow with 2 us (at a Q1 unit, 2.70 ms in). power_up now caps the run with VDDD late at 40 ns and the slow ramp at 1 us, which halves both. The same inputs give the same steps, so a corner that runs through does so in every CI, and a stop fails the power_up rows, because signoff takes no value from a run that ngspice aborted. The stress deck keeps 20 ns and 0.5 us, because it reads the peaks at the edges.

Trim search in one sweep stalled at fast
----------------------------------------

To save one operating point a sample, the trim search was tried as one DC sweep over the 16 codes, reading the taps at code 8 and the chosen code at its own point. Two samples at typical gave the same codes and figures as the two operating points, in 16 s of CPU a sample instead of about 25 s. In ``make trim SEEDS=40``, samples 4 and 27 at fast fell into dynamic gmin stepping inside the sweep, with a singular matrix at the collectors of two npn13G2 units, and were still running after six minutes, against a time-out of ten. Which code of the sweep lost convergence, and why, was not traced. The trim search keeps its two operating points, each of which starts from the nodesets.

Flow slack read in seconds
--------------------------

The first OpenSTA script of the trim_flow bench printed its slacks with
``sta::worst_slack_cmd``, which returns seconds, so a slack of 10.9 ns printed as
0.0000 at four decimals and would have met every slack row whatever the timing. The
script now prints ``report_worst_slack``, which reports in the Liberty's ns, and the
reader takes each slack from its one line and refuses any other form.

Hold repair of gcr_trimctl against the setup margin
---------------------------------------------------

With one clock uncertainty of 0.2 ns for setup and hold, the flow's hold repair put
22 delay cells of about 0.24 ns at fast into gcr_trimctl as a 160 um block and 23
as a 100 um block. In the 160 um block they sat on the paths from held to TRIM and
between the synchronizer stages as well as on the inputs. Jitter does not move the two edges of a hold check
apart, so the hold uncertainty is now 0.05 ns, for the skew to the neighbouring
block. The flow then places 10 delay cells, and the hold slack at fast is 0.15 ns
with the 5% derate (``make flow`` at commit 7f1e347).

Trim register bench over its CPU time
-------------------------------------

The first trim_step, with two wake windows of 25 us and the default solver, took 237 s of CPU at typical, against an aim of 90 s. The 10 MHz clock that the register needs through the whole run gave about 30 time points a clock period, because ngspice cuts the step to about 0.05 ns after each 1 ns edge and then only doubles it. The bench now solves with KLU, which took a fifth less CPU a point, and gives the first wake 20 us and the second 16 us, which bring VREF within 0.1 mV of its reference at slow. It takes 127 to 164 s of CPU a corner over two runs of each corner, still over the aim (doc/trim_step.rst, section CPU time). XSPICE also lowers trtol from 7 to 1 for the whole circuit once a code model is in it, so the bench has kept the default with ``set xtrtol=7`` from its first run on the macro.

Staleness test raced the file clock
-----------------------------------

The CI of cc66a6c failed test_source_newer_than_the_runs_stops in tests/test_datasheet.py. The test dated the runs with ``time.time()`` and then touched a source with ``os.utime`` and no time, which takes the kernel's coarse clock. When both fell within one clock tick, the source came out older than the runs, and the datasheet rightly wrote itself. The test now gives the source a time 10 s after the runs, so it still checks that a newer source stops the datasheet.

CI over 30 minutes with a fixed split of cores
----------------------------------------------

The clean-clone CIs of 4cd6ec4 and 85c8f47 exited 0 but took 1935 s and 1998 s on 8 cores, against 1457 s for f9364fd, although no bench, netlist or configuration row had changed and every figure was the same. In the run of 85c8f47 signoff/blocks.toml took 1857 s and signoff/gavcurveref.toml 1496 s, and pytest took 115 s before the sign-off began. The run used 220 minutes of user CPU time. The CPU time of the run of f9364fd was not recorded, so why the benches ran slower was not found. Two things wasted the cores. With six cores for gavcurveref and four for blocks, blocks ran alone on four cores for its last 360 s, and the seven other cores idled while pytest ran.

The first fix gave both configurations eight cores, so that whichever ended first would leave its cores to the other. The clean-clone CI of c468169 then took 2065 s and 259 minutes of user CPU time, because each simulation took more CPU time beside 16 others. Sixteen copies of vref_temp at typical side by side (``signoff sim signoff/blocks.toml vref_temp --corner typical``) took 21.3 s of CPU each, against 15.4 s with eight. ``make signoff`` now gives gavcurveref six cores and blocks five. ``make test`` runs pytest in the background beside the sign-off, which runs at nice 10 so that pytest keeps a whole core and its subprocess time-outs hold. In the CI of c468169 pytest took 106 s that way, against 115 s alone before. pytest's log is printed once the sign-off has ended, and a failure of either still fails ``make test``.

The clean-clone CI of 4f057ca, with six cores and five, still took 2210 s and 283 minutes of user CPU time. Both configurations ended within 34 s of each other, so no core waited on the tail, and every figure of all four configurations equals that of 4cd6ec4. The machine itself slowed down between these runs. One vref_temp run at typical alone took 14.6 s of CPU before the CI of c468169 and 16.4 and 25.5 s after the CI of 4f057ca. CI stays over its 30 minutes on this machine until the benches take less CPU time or the machine is faster again.
