Plan review
===========

The plan of gavcurveref was reviewed before design work by readers who had only the requirements and the plan, and a second reading added three cases later. Each case below was worked through in numbers against the plan. The table gives the failing case, its severity, the fix that the design carries, the test or run that covers it and what that run gives now. Every figure names its bench and corner. Figures marked "schematic" come from the leaf schematics with junction areas and estimated wire loads, because no cell is drawn yet.

Runs named "signoff run" are the whole sign-off, ``signoff run signoff/gavcurveref.toml``, as ``make test`` calls it. Runs named "blocks" were made with ``make blocks``, which calls ``scripts/blocks.py``.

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
     - Met, schematic. vref_temp (signoff run) at typical gives vref_27c_v = 1.1856 V and tc_box_ppm = 0.49 in the same run. npn_vbe (blocks, typical) gives 0.6994, 0.6286 and 0.5376 V at -20, 27 and 85 C for one unit at 0.25 uA, -1.54 mV/K.
   * - 2
     - A beta-multiplier Ia rises with temperature, so Isq = IPTAT^2/(8 Ia) bends the same way as the VBE bow.
     - serious
     - Ia is a copy of the core leg current I0, which is flat to within 170 ppm/K.
     - Block run squarer_temp; vref_squarer_open with the squarer output closed and opened.
     - Met, schematic. squarer_temp (blocks) gives Ia = 1.3 uA and p = 1.944 at typical, 1.943 at slow and fast, with K_eff = 1.22. vref_squarer_open (blocks, typical) spans 0.061 mV over -20 to 85 C closed and 13.5 mV opened.
   * - 3
     - With Q1 as one instance the delta-VBE sigma is about 2.3 mV, and only about 32 of 40 seeds land.
     - serious
     - Q1, Q2 and the IPTAT copy are 8, 64 and 8 separate instances; squarer loop devices have at least 105 um2.
     - mismatch row; block run array_delta_vbe over 40 seeds.
     - Met, schematic. array_delta_vbe (blocks, slow, seeds 1 to 40) gives a sigma of 0.83 mV. The mismatch row (signoff run, slow, 3.0 V, -20 C, 40 samples) lands 39 of 40 seeds (0.975). Their VREF has a mean of 1.1945 V and a sigma of 11.3 mV, and the seed that misses lands at 1.2224 V, 3.1% above the typical 1.1856 V. An earlier run with an input pair of 10/10 in gcr_opamp gave a sigma of 13.4 mV; the pair is now 20/20, and opamp_offset (blocks, typical, seeds 1 to 20) gives an offset sigma of 0.53 mV.
   * - 4
     - With a Miller capacitor to a VSS-referenced node the leg gates follow VSS above the loop bandwidth, and 45 dB at 100 Hz needs about 65 dB of op-amp gain at ff, 85 C.
     - moderate
     - The second stage sinks the current of a diode-connected leg master, so the leg gates follow VDDA. The compensation (8 pF and 78 kohm) returns to VSS at the first-stage output, not to the leg gates, because a Miller capacitor there would couple VDDA into the first stage.
     - psrr at every corner; block run opamp_ac with the real leg load.
     - psrr_100hz met, schematic: 79.1, 80.1 and 77.2 dB at typical, slow and fast (signoff run). opamp_ac (blocks) gives 68.9 dB at typical and 68.7 dB at ff, 85 C, 3.0 V, short of the plan's 70 dB, and stands in signoff/pending. psrr_100khz (stretch, signoff run) gives 24.0, 23.8 and 24.4 dB against 25 dB.
   * - 5
     - Current injected at the R3/R4 tap also flowed through an output bipolar in the first plan, which a model would miss.
     - moderate
     - The tap current flows through R4 alone.
     - model_agreement at slow against the extracted curve.
     - Not built yet. The model and its bench stand in signoff/pending.
   * - 6
     - On PD entry at fast the Miller capacitor couples the leg gates into the second stage, which then bleeds tens of uA for about a millisecond.
     - serious
     - Every gate node of the op-amp and the bias has a defined power-down level, and each stage has its own series switch.
     - supply at fast: mean from 100 us to 1 ms after PD entry, and the peak in the first 10 us.
     - Met, schematic. supply (signoff run, fast) gives ipd_na = 2.43 nA against 100 nA, and ipd_peak_ua = 377 uA while the clamps pull the leg gates and casp to VDDA.
   * - 7
     - At VDDA = 3.6 V rail-driven switches, the level shifter and the VREF pull-down see 3.6 V, above the 3.3 V rating.
     - moderate
     - Signal-path devices keep every pair at 3.3 V or below; switches and the level shifter see the rail, stated as a rating of the macro.
     - A stress run over wake, supply and power_up at fast and at ss, 3.6 V, -20 C.
     - Not run yet; it stands in signoff/pending.
   * - 8
     - A level shifter sized at ss, 3.0 V can ignore PD at 3.6 V with 1.08 V in, or at sf.
     - serious
     - Pull-downs sized at ss and sf, -20 C, VDDA 3.6 V, VDDD 1.08 V.
     - Block run pdshift_toggle at those crossings.
     - Met, schematic. pdshift_toggle (blocks) switches both ways with a pull-down to latch ratio of 82 at typical, 30 at ss and 33 at sf, both at -20 C, 3.6 V and 1.08 V.
   * - 9
     - With VDDD absent the latch keeps its power-up state, so the macro can come up on, off or half on.
     - moderate
     - A VDDD presence sense, a chain of four long PMOS, holds the latch in power-down while VDDD is absent.
     - power_up with VDDD held at 0 V for 50 us after VDDA, with PD low and with PD high.
     - Met, schematic. power_up (signoff run) gives vref_absent_v of 1.2, 0.9 and 2.0 uV at typical, slow and fast, and the same for vref_pdhigh_v, against 0.1 V.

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
     - The pending row extracted_rows.
     - Not built yet. The rows are judged on the schematic, and signoff/pending says so.
   * - 11
     - power_up passes with a dead zero-current sense, because VDDD late gives an enable edge and a capacitor kick.
     - serious
     - power_up also runs VDDD first with PD low and VDDA rising over 10 ms, and reports the VREF furthest from 1.2 V of the two orders.
     - power_up row at every corner.
     - Met, schematic. power_up (signoff run) gives vref_v = 1.1856, 1.1904 and 1.1817 V at typical, slow and fast, the worse of the two orders.
   * - 12
     - Wake-up after the shortest permitted power-down (2 us) is never tested, so a slow kick reset passes.
     - moderate
     - The wake bench releases PD after a settled power-down and again after a 2 us pulse, and reports the slower.
     - wake_time row at every corner.
     - Met, schematic. wake (signoff run) gives 10.3, 13.1 and 8.3 us at typical, slow and fast for the slower release, against 20 us. The release after the 2 us pulse is the faster one at every corner.

Findings from the first design runs
-----------------------------------

Design failures met while building the circuit are in failures.rst. Two changed the plan. The leg master is now the same size as a leg and carries I0, so a start-up current that stays below I0 can never take over the loop. The start-up no longer acts on the leg gates. It injects into node A and into the bias NMOS gate, and it stops once a quarter of IPTAT, mirrored from the squarer's input diode, outruns its pull-up.
