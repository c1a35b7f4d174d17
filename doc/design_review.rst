Plan review
===========

The plan of gavcurveref was reviewed before design work by readers who had only the requirements and the plan, and a second reading added three cases later. Each case below was worked through in numbers against the plan. The table gives the failing case, its severity, the fix that the design carries, the test or run that covers it and what that run gives now. Every figure names its bench and corner. Unless a cell names another run or an earlier circuit, the figures of "Status now" come from the CI sign-off of 0ff851b. In that run the whole-macro benches of signoff/gavcurveref.toml simulate gcr_core and gcr_squarer as extracted by Magic, with the other blocks as schematics, and the block benches of signoff/blocks.toml run on the schematics. Figures marked "schematic" come from the leaf schematics with junction areas and estimated wire loads, in the block benches or in runs made before gcr_core and gcr_squarer were drawn. doc/layout.rst gives the figures on their extracted netlists.

Runs named "signoff run" are the whole sign-off, ``signoff run`` on signoff/gavcurveref.toml and on signoff/blocks.toml, as ``make test`` calls it. The CI sign-off of 0ff851b is that sign-off of all four configurations in the clean-clone CI of commit 0ff851b, which runs ``make test``. Runs named "blocks" are rows of signoff/blocks.toml, run with ``make blocks``, ``make crossings`` or ``signoff sim signoff/blocks.toml BENCH``.

Plan findings
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status now
   * - 1
     - VREF = VBE + IPTAT (R3+R4) reaches zero TC only near 1.09 V on npn13G2, so vref_27c and tc_box cannot pass together.
     - serious
     - Current-mode core: R1 from each diode node to VSS, VREF = (R3+R4) I0 + R4 Isq.
     - vref_temp at typical; block run npn_vbe.
     - Met. vref_temp (CI sign-off of 0ff851b) at typical gives vref_27c_v = 1.1858 V and tc_box_ppm = 1.04 in the same run. npn_vbe (blocks, typical, same run) gives 0.6994, 0.6286 and 0.5376 V at -20, 27 and 85 C for one unit at 0.25 uA, -1.54 mV/K.
   * - 2
     - A beta-multiplier Ia rises with temperature, so Isq = IPTAT^2/(8 Ia) bends the same way as the VBE bow.
     - serious
     - Ia is a copy of the core leg current I0, which is flat to within 170 ppm/K.
     - Block run squarer_temp; vref_squarer_open with the squarer output closed and opened.
     - Met. In the CI sign-off of 0ff851b, squarer_temp (blocks) gives an exponent p of 1.912 to 1.916 at all 15 corners, with K_eff = 1.243 at typical. vref_squarer_open (blocks, row squarer_bow_removed) shows that the squarer removes 99.1, 87.4 and 92.8% of the bow at typical, slow and fast.
   * - 3
     - With Q1 as one instance the delta-VBE sigma is about 2.3 mV, and only about 32 of 40 seeds land.
     - serious
     - Q1, Q2 and the IPTAT copy are 8, 64 and 8 separate instances; squarer loop devices have at least 105 um2.
     - mismatch row; block run array_delta_vbe over 40 seeds.
     - Met. Q1, Q2 and the copy are now 16, 128 and 16 instances (finding 16). array_delta_vbe (blocks, slow, 40 samples, CI sign-off of 0ff851b) gives a delta-VBE sigma of 0.509 mV, against 0.83 mV with 8 and 64. The mismatch row (CI sign-off of 0ff851b, slow, 3.0 V, -20 C, 40 samples) lands 40 of 40 seeds, with a VREF sigma of 7.30 mV, against 39 of 40 and 11.3 mV in the first circuit.
   * - 4
     - With a Miller capacitor to a VSS-referenced node the leg gates follow VSS above the loop bandwidth, and 45 dB at 100 Hz needs about 65 dB of op-amp gain at ff, 85 C.
     - moderate
     - The second stage sinks the current of a diode-connected leg master, so the leg gates follow VDDA. The compensation (12 pF and 78 kohm) closes the Miller loop of finding 13 around the VSS-referenced second stage, not around the leg gates, because a Miller capacitor there would couple VDDA into the first stage.
     - psrr at every corner; block run opamp_ac with the real leg load.
     - psrr_100hz met with 87.2, 86.8 and 88.8 dB at typical, slow and fast (CI sign-off of 0ff851b). The changed plan measures PSRR directly and no longer budgets 70 dB of op-amp gain. psrr_100khz (stretch) is met in the same run with 30.2, 29.3 and 31.5 dB against 25 dB.
   * - 5
     - Current injected at the R3/R4 tap also flowed through an output bipolar in the first plan, which a model would miss.
     - moderate
     - The tap current flows through R4 alone.
     - model_agreement at slow against the extracted curve.
     - Met. model (CI sign-off of 0ff851b, slow) departs from the extracted curve by at most 0.0102 mV, against 0.4 mV.
   * - 6
     - On PD entry at fast the Miller capacitor couples the leg gates into the second stage, which then bleeds tens of uA for about a millisecond.
     - serious
     - Every gate node of the op-amp and the bias has a defined power-down level, and each stage has its own series switch.
     - supply at fast: mean from 100 us to 1 ms after PD entry, and the peak in the first 10 us.
     - Met. supply (CI sign-off of 0ff851b, fast) gives ipd_na = 3.74 nA against 100 nA.
   * - 7
     - At VDDA = 3.6 V rail-driven switches, the level shifter and the VREF pull-down see 3.6 V, above the 3.3 V rating.
     - moderate
     - Signal-path devices keep every pair at 3.3 V or below; switches and the level shifter see the rail, stated as a rating of the macro.
     - A stress run over wake, supply and power_up at fast and at ss, 3.6 V, -20 C.
     - Not met. The stress run (R9 below) shows signal-path devices above 3.3 V, and the rows stand in signoff/pending.
   * - 8
     - A level shifter sized at ss, 3.0 V can ignore PD at 3.6 V with 1.08 V in, or at sf.
     - serious
     - Pull-downs sized at ss and sf, -20 C, VDDA 3.6 V, VDDD 1.08 V.
     - Block run pdshift_toggle at those crossings.
     - Met, schematic. pdshift_toggle (blocks, CI sign-off of 0ff851b) switches both ways at every corner, with a pull-down to latch ratio of 30.0 at ss_3v6_cold and 32.6 at sf_3v6_cold, both at 3.6 V and 1.08 V.
   * - 9
     - With VDDD absent the latch keeps its power-up state, so the macro can come up on, off or half on.
     - moderate
     - A VDDD presence sense, a chain of four long PMOS, holds the latch in power-down while VDDD is absent.
     - power_up with VDDD held at 0 V for 50 us after VDDA, with PD low and with PD high.
     - Met. power_up (CI sign-off of 0ff851b) gives vref_absent_v of 0.32, 0.24 and 0.42 uV at typical, slow and fast, and the same to two digits for vref_pdhigh_v, against 0.1 V.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status now
   * - 10
     - The rows that bind extracted figures (vref_27c, tc_box, psrr_100hz, model_agreement) would be judged on the schematic macro while only the single drawn cells are extracted.
     - serious
     - When gcr_core and gcr_squarer are drawn, vref_temp, psrr and the model bench instantiate their extracted netlists from the same run and fail when either is missing.
     - The drawn cells of signoff/gavcurveref.toml, which every whole-macro bench simulates as extracted.
     - Met. vref_temp, psrr and the model bench simulate gcr_core and gcr_squarer as extracted by Magic, and vref_27c, tc_box, psrr_100hz and model_agreement are met in the CI sign-off of 0ff851b (findings 1, 4 and 5). The pending row extracted_rows is gone.
   * - 11
     - power_up passes with a dead zero-current sense, because VDDD late gives an enable edge and a capacitor kick.
     - serious
     - power_up also runs VDDD first with PD low and VDDA rising over 10 ms, and reports the VREF furthest from 1.2 V of the two orders.
     - power_up row at every corner.
     - Met. power_up (CI sign-off of 0ff851b) gives vref_v = 1.1858, 1.1907 and 1.1816 V at typical, slow and fast, the worse of the two orders.
   * - 12
     - Wake-up after the shortest permitted power-down (2 us) is never tested, so a slow kick reset passes.
     - moderate
     - The wake bench releases PD after a settled power-down and again after a 2 us pulse, and reports the slower.
     - wake_time row at every corner.
     - Met. wake (CI sign-off of 0ff851b) gives 11.4, 15.2 and 8.1 us at typical, slow and fast for the slower release, against 20 us.

Review of the changed plan
--------------------------

After the first circuit the plan changed in its op-amp, unit geometry, block benches and mismatch budget, and a further reading tried to break those parts. Its four findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status now
   * - 13
     - A Miller capacitor across a second stage loaded by the diode-connected leg master couples the VDDA-following leg gates into the first-stage output, about 9 dB of PSRR at 100 kHz.
     - serious
     - A Miller form around a VSS-referenced NMOS second stage with a cascoded PMOS load, driving the NMOS that sinks the master's current. The shunt form stays the alternative.
     - loop, psrr and wake at the three corners for both forms.
     - Met. The first Miller form found no operating point in loop and psrr (failures.rst), and the macro ran with the shunt form for a while. With the weak-inversion pair of finding R11, the Miller form around a common-source stage on a plain PMOS load, driving a degenerated sink for the master, meets every binding row, with 86.8 to 88.8 dB of PSRR at 100 Hz and 29.3 to 31.5 dB at 100 kHz (psrr, CI sign-off of 0ff851b), and it is the op-amp now.
   * - 14
     - One rppd unit of R1 moves the slope by about 28 uV/K, so a balance half a unit off the grid leaves about 12 ppm/C.
     - serious
     - One rppd unit of 2 by 13 um for every resistor, with steps of a half and a quarter unit made of units in parallel.
     - vref_temp at typical on the whole-unit schematic.
     - Met. On the schematic, one unit of R1 now moves the slope by about 15 uV/K, and the quarter-unit step by about 3.8 uV/K, 3.2 ppm/C of box TC. R1A and R1B are 115 units in series with two in parallel and four in parallel (115.75 units). vref_temp (CI sign-off of 0ff851b, typical) gives tc_box_ppm = 1.04.
   * - 15
     - At 3.0 V, ss, -20 C the Ia leg's cascode and the two stacked loop devices leave 0.1 to 0.3 V, and when it runs out Ia falls and Isq rises.
     - moderate
     - Every squarer and Ia-leg saturation margin is printed at slow and at every crossing and kept above 50 mV.
     - squarer_headroom (blocks) at all 15 corners, row squarer_sat_margin.
     - Met, schematic. The first run found the 2 Ia cascode XMI2C 67 mV out of saturation at slow. After the change of the squarer's sum diode (failures.rst), the smallest margin is 0.077 V, at XMI2C at sf, 3.6 V, -20 C, and 0.090 V at slow, in squarer_headroom (blocks, CI sign-off of 0ff851b). Every squarer device keeps 0.288 V or more.
   * - 16
     - The IPTAT copy of 8 instances against Q1's 8 has about 5% ratio sigma, squared in Isq, and the VREF sigma at -20 C is about 12.5 mV.
     - moderate
     - A sigma budget of 8 mV at -20 C, with Q1, Q2 and the copy at 16, 128 and 16 instances and each block's share measured.
     - Block runs with 40 samples at slow (blocks), and the rows mismatch_landing and mismatch_sigma.
     - Met. See the shares table below. mismatch (CI sign-off of 0ff851b, slow, 3.0 V, -20 C, 40 samples) lands 40 of 40 seeds with a VREF sigma of 7.30 mV.

Shares of the VREF sigma at slow, 3.0 V, -20 C, each from 40 samples in signoff/blocks.toml (CI sign-off of 0ff851b):

.. list-table::
   :header-rows: 1

   * - Block and cause
     - Row
     - Block figure
     - Share of VREF sigma
   * - Delta-VBE of the 16 and 128 instances
     - delta_vbe_vref_sigma
     - 0.509 mV
     - 4.49 mV
   * - Op-amp input offset (256/8 pair, 30/30 load)
     - opamp_vref_sigma_share
     - 0.215 mV
     - 2.45 mV
   * - Leg mirror ratios
     - mirror_vref_sigma
     - one 9/18 finger a unit
     - 2.25 mV
   * - Squarer loop and output mirror
     - squarer_vref_sigma
     - 4.41 nA of Isq
     - 1.09 mV
   * - IPTAT copy against Q1
     - copy_vref_sigma
     - 3.43%
     - 0.96 mV
   * - R1A against R1B
     - resistor_vref_sigma
     - 0.050%
     - 0.49 mV

Their root sum of squares is 5.8 mV. The whole macro gives 7.30 mV, because the shares were taken one block at a time with the rest ideal and the leg ratio errors also move the squarer's inputs.

Repairs from the review of the first circuit
--------------------------------------------

A review of the first circuit's netlists and waveforms found ten faults. Each row gives the case, its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status now
   * - R1
     - Every leaf schematic joined its devices through net labels alone, so no topology could be read from a rendered sheet.
     - moderate
     - Each leaf is drawn by hand with wires, VDDA at the top and VSS at the bottom, with the size reasons beside the devices. The schematic writer and its four generators are gone.
     - netgen comparing each redrawn netlist with the one before it, and a rendered sheet of each cell.
     - Done. ``netgen -batch lvs`` with the kit's setup, between the netlists before the redraw and those of the redraw commits, ended "Circuits match uniquely" for all six cells, before any circuit change.
   * - R2
     - The op-amp was compensated by 8 pF and 78 kohm to VSS, not the Miller form that the specification names, and the first stage slewed that capacitor for a third of the wake time.
     - moderate
     - The Miller form of finding 13, measured against the shunt form.
     - loop, psrr and wake at three corners for both forms.
     - Met. The Miller form with the 32/32 pair woke in 22.1 us at typical and found no operating point in loop and psrr, so the shunt form stayed for a while. With the weak-inversion pair of finding R11, the Miller form finds its operating point, meets every binding row at the three corners, and is the op-amp now (see the op-amp forms below and doc/blocks/opamp_bias.rst).
   * - R3
     - scripts/blockrun.py wrote the kit's .lib lines and mismatch sections beside signoff.
     - moderate
     - The block benches run through signoff/blocks.toml with its own corners, from make blocks and make crossings. Both scripts are deleted.
     - signoff run on signoff/blocks.toml in CI.
     - Done. Spreads come from rows with samples and a statistic.
   * - R4
     - benches/loop.sp repeated the assembly's six instances without its wire loads.
     - moderate
     - The assembly is gavcurveref_open, the macro with its loop open between the op-amp output and the leg gates, and gavcurveref closes it with one net. The loop bench opens only that net.
     - loop row at three corners.
     - Done. loop (CI sign-off of 0ff851b) gives 80.1, 86.8 and 72.0 degrees at typical, slow and fast.
   * - R5
     - R1A and R1B ended in half units, and the mirror mixed 9 um and 4.5 um fingers.
     - serious
     - Finding 14.
     - vref_temp at typical.
     - Done. Every mirror device is made of one 9/18 finger (cascodes one 4.5/2 finger), and the four squarer loop devices of one 2.5/7 finger.
   * - R6
     - The crossings of the specification's ranges had not been run, and power_up stopped with 'timestep too small' at fs, 3.6 V, -20 C.
     - serious
     - Each block's shortest bench, vref_temp and power_up at twelve crossings of signoff/blocks.toml. The enable edges of gcr_pdshift were slowed to 20 to 80 ns (10 to 90%).
     - make crossings, and the same rows in signoff run on signoff/blocks.toml.
     - Done. See corners.rst. The stall did not come back at the crossing, and the same stall in the stress run at fast went away with the slower enable edges.
   * - R7
     - mismatch_landing passed with one seed to spare, at 11.3 mV of sigma, and nothing held the typical VREF of the window to the circuit.
     - serious
     - Finding 16, the row mismatch_sigma (at most 8 mV), and the row vref_typical_held, which keeps vref_27c within 1 mV of benches/vref_typical.inc.
     - signoff run on signoff/gavcurveref.toml.
     - Met. In the CI sign-off of 0ff851b 40 of 40 seeds land, with a sigma of 7.30 mV, and vref_27c is 0.02 mV below the typical 1.1858 V.
   * - R8
     - Squarer headroom at slow.
     - moderate
     - Finding 15.
     - squarer_sat_margin at all 15 corners.
     - Met, schematic, 0.077 V at least, at sf, 3.6 V, -20 C (CI sign-off of 0ff851b).
   * - R9
     - No run checked the voltages across devices (plan finding 7).
     - moderate
     - The stress run in gavcurveref/stress.py, with its tests in tests/test_stress.py.
     - stress at fast and at ss, 3.6 V, -20 C, with rows stress_signal_path, stress_rail_devices and three bipolar rows.
     - Not met. In the CI sign-off of 0ff851b the bipolars stay within their ratings, but signal devices see up to 4.11 V and the start-up pull-up up to 12.54 V (see the stress section below).
   * - R10
     - No planted circuit fault.
     - moderate
     - tests/faults/q2_array_short.patch leaves Q2 at 64 instances beside 16 in Q1. Since gcr_core is drawn, the patch sizes Q2 at 64 in the schematic and in the layout's unit map alike, so LVS still matches and only the whole-macro benches on the extracted core can see it.
     - The [[fault]] q2_array_short, which must fail vref_27c.
     - Done. The CI sign-off of 0ff851b catches it on the extracted core, with VREF at 1.0069 to 1.0162 V.
   * - R11
     - VREF rose to about 3 V for 4 us after every PD release, and the noise from 10 Hz to 100 kHz was three times the plan's 150 uV.
     - serious
     - gcr_opamp redrawn: a 256/8 pair in weak inversion on a 6.9 uA tail, a 30/30 load that wakes within a microsecond, no cascodes, the Miller form with a 9.2 uA second stage and a degenerated master sink. gcr_startup pre-biases the leg gates to the legs' threshold while its kick is on.
     - wake, noise, loop and psrr at three corners with the extracted cells, opamp_ac at 15 corners, opamp_offset with 40 seeds, startup_kick at 15 corners.
     - Partly met. With 2 pF on VREF, VREF rises to its final level after a release with no overshoot at the three locked corners (wake_peak met), though at the crossing ss_rbcs_hwcs it peaks 21 mV above its final level on the schematics (doc/blocks/opamp_bias.rst), and the noise from 10 Hz to 100 kHz fell to 163.3, 154.3 and 173.2 uV at typical, slow and fast (CI sign-off of 0ff851b), still above the plan's 150 uV. The noise rows stand in signoff/pending with their attempts in doc/failures.rst.
   * - R12
     - The VREF sigma of the mismatch row was 9.42 mV on the extracted cells against the project's 8 mV.
     - moderate
     - The op-amp of finding R11, whose offset reaches VREF with less weight because its load adds a third of the pair's transconductance.
     - mismatch at slow, 3.0 V, -20 C, 40 seeds, extracted cells.
     - Met, 7.30 mV over the 40 seeds in the CI sign-off of 0ff851b, with little margin (doc/layout.rst).
   * - R13
     - The documents claimed no wake overshoot without naming the 2 pF load, and gave the error model's TC spread as that of parts.
     - moderate
     - The datasheet and README name both conditions.
     - Documents only.
     - Done.

Op-amp forms
------------

Both forms were run through ``signoff sim signoff/gavcurveref.toml BENCH --corner C`` on the schematic. The shunt form with the 20/20 pair is the first circuit. The shunt form with the 32/32 pair and 24/75 load is the one in the macro, measured before the core's new units were merged. The Miller form is the attempt of finding 13, with the 32/32 pair.

.. list-table::
   :header-rows: 1

   * - Figure
     - Shunt, 20/20 (typical, slow, fast)
     - Shunt, 32/32 (typical, slow, fast)
     - Miller, 32/32, typical
   * - Phase margin
     - 93.1, 95.9, 88.9 deg
     - 77.9, 80.1, 74.1 deg
     - no operating point
   * - PSRR at 100 Hz, 3.0 V
     - 79.1, 80.1, 77.2 dB
     - 77.5, 77.8, 76.6 dB
     - no operating point
   * - PSRR at 100 kHz, 3.0 V
     - 24.0, 23.8, 24.4 dB
     - 18.4, 18.3, 18.6 dB
     - no operating point
   * - Wake to 0.5%
     - 10.3, 13.1, 8.3 us
     - 14.1, 16.6, 12.2 us
     - 22.1 us

With the core's new units merged as well, a signoff run of that circuit gave 62.8, 66.8 and 57.6 degrees, 77.3, 77.6 and 76.3 dB at 100 Hz, 17.1, 17.1 and 17.3 dB at 100 kHz, and 13.7, 16.6 and 13.3 us of wake. The larger input pair and load add gate capacitance on nodes A and B and on the mirror node of the first stage, which costs phase margin, wake time and rejection at 100 kHz, in exchange for the offset share of the mismatch budget.

The op-amp was then redrawn with a 256/8 pair in weak inversion and no cascodes (finding R11). With that first stage the Miller form of the plan, a common-source stage on a plain PMOS load whose output drives a degenerated sink for the leg master, finds its operating point at every corner. It meets every binding row, so it replaced the shunt form, as the plan asks. doc/blocks/opamp_bias.rst sets the figures of both forms with the new first stage side by side. With this op-amp and the trim, the CI sign-off of 0ff851b gives 80.1, 86.8 and 72.0 degrees, 87.2, 86.8 and 88.8 dB at 100 Hz, 30.2, 29.3 and 31.5 dB at 100 kHz, and 11.4, 15.2 and 8.1 us of wake at typical, slow and fast.

Stress run
----------

``make stress`` runs gavcurveref.stress at fast and at ss, 3.6 V, -20 C. It writes a deck that saves the terminal nets of every hv MOS and npn13G2, runs the power_up order with VDDD late followed by a power-down entry and both wake releases, the power-up with PD high, and the slow VDDA ramp with VDDD first, and prints the worst of each terminal pair. The devices that see the rail by design are listed in the script, and stress_report.txt in the run folder lists every device.

The figures below are the worst of the three sequences (stress_case 1 to 3) in the CI sign-off of 0ff851b, with the devices grouped as gavcurveref/stress.py groups them: the level shifter and every device gated by en or en_b (the PD switches, the start-up pull-up among them) see the rail by design.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fast
     - ss, 3.6 V, -20 C
     - Worst device
   * - Worst terminal pair, signal path
     - at most 3.3 V
     - 4.11 V
     - 4.11 V
     - start-up XMK1 at fast, core leg cascode XMAC at ss
   * - Worst terminal pair, rail devices
     - at most 3.6 V
     - 12.54 V
     - 12.11 V
     - start-up pull-up XMPU1
   * - Worst VCE, npn13G2
     - at most 1.4 V
     - 0.93 V
     - 1.20 V
     - IPTAT copy QC
   * - Worst reverse VBE, npn13G2
     - at most 1.0 V
     - 0.17 V
     - 0.11 V
     - Q1
   * - Worst VCB, npn13G2
     - at most 3.8 V
     - 0.72 V
     - 0.71 V
     - IPTAT copy QC

The largest excursions above the rail happen in the power-up sequence (stress_case 1), at an edge of the enables or of PD. In the power-up with PD high (stress_case 2) the level shifter's devices see up to 4.83 V at fast and 7.53 V at ss, 3.6 V, -20 C. The worst rail device is the start-up pull-up XMPU1, a 0.3/100 PMOS in series with a second one and switched by en_b. When en_b falls, the quasi-static charge model of the 100 um channel takes the whole inversion charge from its terminals at once, and the node between the two devices, with about 8 fF of its own, swings to -13 V. Three changes were tried on that case at fast. Slowing the enable edges to 20 to 80 ns left 12.9 V. Holding the pull-up gates at VSS behind a short 1/1 switch gave 16.0 V. The kit's non-quasi-static model of the same two devices (rfmode = 1), as a diagnosis only, gave 5.4 V, which shows that most of the swing comes from the quasi-static charge partition of the long channels. The signal-path devices over 3.3 V were first the long input pair of the op-amp and the long output mirror of the squarer, whose source and drain nodes are kicked past the rails at the same edges. With the op-amp's 8 um pair they are now the start-up's kick devices and the core's leg cascodes, which see the 3.6 V between casp and the nodes below them in power-down and more at the PD edges (doc/failures.rst gives three attempts on casp and casn). Only the slower enable edges are kept, because they also removed a 'timestep too small' stall at fast. The rows stay in signoff/pending with these figures.

Findings from the first design runs
-----------------------------------

Design failures met while building the circuit are in failures.rst. Two changed the plan. The leg master is now the same size as a leg and carries I0, so a start-up current that stays below I0 can never take over the loop. The start-up injects into node A and into the bias NMOS gate, and it stops once a fraction of IPTAT, mirrored from the squarer's input diode, outruns its pull-up. It acts on the leg gates again only through the pre-bias of finding R11, a sink that stops at the legs' threshold, so it can never carry the loop.

Review of the trim
------------------

The 4-bit trim of R3+R4 was reviewed before it was built, with only the requirements, the plan and the landed figures. Its five findings and the runs that cover them are below. The figures are on the extracted gcr_core and gcr_squarer with the other blocks as schematics. They come from the CI sign-off of 0ff851b, or from single-bench runs of ``signoff sim`` where a run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status now
   * - 17
     - Trim bits through copies of gcr_pdshift keep each presence chain conducting while its input is low, about 110 nA each at fast, so three bits low at code 8 take the power-down current to about 334 nA.
     - serious
     - gcr_trimshift, a shifter with no presence sense whose outputs are both low while en is low, so that neither input level draws current.
     - supply at fast, printing ipd at codes 0, 8 and 15 (rows powerdown_current, powerdown_current_code0 and powerdown_current_code15); block row trimshift_static.
     - Met. supply at fast gives 3.74 nA at code 8, 3.73 nA at code 0 and 3.76 nA at code 15, against 100 nA (CI sign-off of 0ff851b). trimshift_toggle (blocks, same run) gives at most 0.13 nA of static current for one shifter, at fast.
   * - 18
     - A trim search with two PD releases a sample would take about 120 CPU minutes for 40 samples at three corners, and push CI far over 30 minutes.
     - serious
     - No DC current flows in the tree, so one settled operating point a sample reads all 16 taps, and the chosen code is checked through the tree in the same run. CI runs 20 samples a corner, ``make trim`` runs 40.
     - trim_search in CI, 60 samples; ``make trim SEEDS=40``.
     - Met. ``make trim SEEDS=40`` on a fresh clone of f5e89b6 ran its 120 samples in 7 min 20 s on 7 cores, 44 CPU minutes in all, about 22 s a sample. CI runs 20 seeds at each corner and 20 more at typical for the sigma row.
   * - 19
     - With Isq injected at the R3/R4 tap, a code scales only the (R3+R4) I0 term, so codes 0 and 15 change the box TC by about 3 ppm/C.
     - moderate
     - I0 and Isq both enter vtop and run down the whole branch, and the squarer's output mirror carries 2/11 of the loop current, near R4/(R3+R4). Every tap then divides the same VREF(T).
     - trim_temp at typical, box TC at codes 0, 8 and 15 (row trim_tc_shift).
     - Met. trim_temp at typical gives a box TC that differs by 0.0002 ppm/C between codes 0, 8 and 15, against 0.3, with 1.04 ppm/C at code 8 (CI sign-off of 0ff851b).
   * - 20
     - With PD high at 3.6 V, the string and VREF sit at VSS while half of the pass gates sit at VDDA, 3.6 V across gate-source and gate-drain for most of every frame.
     - moderate
     - Both outputs of each gcr_trimshift are low while en is low, so every pass device is off with no voltage across it, and the VREF pull-down sits at the pin in gcr_trim.
     - Stress run with the trim tree's devices in the signal-path group.
     - Met for the failing case. In the power-up with PD high (stress_case 2) of the CI sign-off of 0ff851b, the pass devices see at most 0.10 V across any terminal pair at fast and 0.04 V at ss, 3.6 V, -20 C. In the power-up, power-down and wake sequence (stress_case 1) of the same run they see up to 3.57 V gate-source and gate-drain at both corners, so the row stress_signal_path stays pending for them as well as for devices outside the trim.
   * - 21
     - One R3 unit is about 0.73% of VREF, so a half-unit step of 0.37% leaves seven steps above code 8, about 2.7 mV short of the corner shift plus 3.5 sigma at 27 C.
     - moderate
     - The trim target lies half a step below the typical VREF at code 8. Each step is 0.6 of a unit (one unit beside a unit in series with two in parallel), 0.4484% of VREF at code 8, so 7.5 steps lie on either side.
     - trim_codes at every corner (rows trim_step_smallest, trim_step_largest, trim_step_share, trim_monotonic, trim_range_high and trim_range_low); trim_search at every corner (row trim_search_error) and with 40 seeds at typical (row trim_sigma_27c); ``make trim SEEDS=40``.
     - Met. In the CI sign-off of 0ff851b every step is 0.4484% of VREF at code 8 at all three corners, within 0.01% of its design share, and the range above and below the target is 3.37 and 3.37% at typical, 3.87 and 2.91% at slow and 3.06 and 3.66% at fast. The range rows ask for 3.5 times 9.5 mV, 2.807% of the target. The sigma at 27 C and 3.3 V over 40 seeds is 8.71 mV in that run, and ``make trim SEEDS=40`` (doc/trim_summary.csv) gives 8.71, 8.70 and 8.71 mV at typical, slow and fast, with codes 3 to 11 in use. All 60 seeds of CI trim to within 0.216% of the target, and all 120 of ``make trim`` to within 0.221%, against half a step plus 0.05%, 0.274%.

The range rows are measured at each corner from the fixed trim target, so each corner's own shift at 27 C is already in them, and the bound is 3.5 sigma alone. The slow corner, whose VREF at code 8 lies 5.7 mV above the typical, has the least range below the target, 2.91% against 2.807%.

The trim brought one regression with it. The pass devices' gates sit at VDDA while they conduct, and their gate capacitance coupled VDDA ripple into VREF, so PSRR at 100 kHz fell from 34.3, 33.0 and 36.2 dB to 27.1, 26.3 and 28.2 dB at typical, slow and fast (psrr at 3.0 V). The pass devices are now 2/0.6 instead of 4/0.6, and the CI sign-off of 0ff851b gives 30.2, 29.3 and 31.5 dB, so the stretch row of at least 25 dB is met with about 4 dB to spare. A filtered supply for the gate drive brought back 32 to 34 dB but broke the shifter's static-current row, and doc/failures.rst records both attempts.

Stress run by sequence
----------------------

The stress run was CI's longest single job, three transients in a row at each of its two corners. gavcurveref.stress now takes the row parameter stress_case (1 for the power-up, power-down and wake sequence, 2 for the power-up with PD high, 3 for the slow VDDA ramp) and runs that sequence alone, so the six runs of the stress rows go side by side. Without the parameter it runs all three as before.

CI time
-------

The first clean-clone CI with the trim took 40 minutes on 8 cores, with signoff/blocks.toml at 2354 s and signoff/gavcurveref.toml at 1548 s, each on 4 cores side by side. power_up made about 60% of the CPU time, because each of its two 300 us runs was capped at 20 ns steps, about 15,000 points, at every one of its 18 corners. The run with PD high, in which the core never wakes, is now capped at 100 ns and gives the same figures. The same cap on the run with VDDD late stalled with 'timestep too small' at QC as the core woke at ff_rwcs_hbcs, and 50 ns stalled in the same way at fast, so that run keeps 20 ns (doc/failures.rst). Both 300 us runs now end at 200 us, 40 us after VDDD arrives, and give the same figures at typical, fast and ff_rwcs_hbcs. The mismatch transient now ends 25 us after the release instead of 35 us, which is 10 us beyond the slowest wake of the locked corners and can only make a landing harder, and its step is capped at 50 ns instead of 20 ns. It gives 40 of 40 seeds and a sigma of 7.30 mV as before (``signoff sim signoff/gavcurveref.toml mismatch --corner slow``). The stress rows come first in signoff/blocks.toml, because signoff starts the runs in the order of the rows. The three temperature sweeps of the trim run only at typical, where their row is judged, as the bench trim_temp. ``make test`` runs the four configurations side by side and prints the wall time of each.

The clean-clone CI of commit 859ffab took 1985 s on 8 cores, with signoff/blocks.toml at 1929 s and signoff/gavcurveref.toml at 1840 s side by side, 3 minutes above the 30 minutes that CI aims at. Most of that time went to power_up at its 18 corners, whose run with VDDD late was capped at 20 ns and whose 10 ms ramp at 0.5 us.

power_up now caps the run with VDDD late at 40 ns and the slow ramp at 1 us, once both had run through at all 18 corners (doc/failures.rst), which halves the bench. The clean-clone CI of commit 8f7c365 took 1458 s, with signoff/blocks.toml at 1289 s, signoff/gavcurveref.toml at 1391 s and signoff/gcr_core.toml at 439 s side by side, so CI meets its 30 minutes. In that run every power_up figure at every corner equals the one of 859ffab to the sixth digit, except VREF while VDDD is absent at slow and fast, which moved by less than 0.1 uV. A trim search of one DC sweep a sample would have saved a third of its time, but it stalled at two fast samples and was dropped (doc/failures.rst). The clean-clone CI of commit 0ff851b took 1726 s, with signoff/blocks.toml at 1406 s, signoff/gavcurveref.toml at 1635 s, signoff/gcr_core.toml at 672 s and signoff/gcr_squarer.toml at 42 s side by side.

The clean-clone CI of commit 0ff851b was the first with gcr_trimctl's benches, trim_logic, trim_flow and trim_step, and the whole-macro configuration ended 230 s after the block configuration. ``make signoff`` then gave signoff/gavcurveref.toml six cores and signoff/blocks.toml four. The clean-clone CI of commit f9364fd took 1457 s, with signoff/blocks.toml at 1374 s, signoff/gavcurveref.toml at 1219 s, signoff/gcr_core.toml at 435 s and signoff/gcr_squarer.toml at 29 s side by side, and gave the same figures as the run of 0ff851b at every row.

With the same benches, the clean-clone CIs of 4cd6ec4 and 85c8f47 took 1935 s and 1998 s, and in both the block configuration ran alone on four cores for its last 360 s or so. ``make signoff`` now gives signoff/blocks.toml five cores, and ``make test`` runs pytest beside the sign-off (doc/failures.rst, section CI over 30 minutes with a fixed split of cores).
