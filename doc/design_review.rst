Design review
=============

The converter plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below was worked as a concrete case, the plan was changed, and no requirement was eased. The last column names the bench or run in this project that covers the case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The gain formula took the range as the array's share of the top-plate capacitance, and a 60 ohm bootstrap switch puts 10 to 19 fF on the plate. A full-scale sine would clip to about 44 dB at ff_hot. The weights 64 to 1 sum to 127 units where merged-capacitor switching needs 128.
     - serious
     - No dummy unit. The top-plate parasitic Cp stands in for the 128th unit and is held between 0.6 and 1.3 units at every corner, so the range stays within 0.998 to 1.003 of 1.6 V.
     - sine_low prints ``range_fraction`` at every corner (row ``range``), and sndr_low runs at the cap corners.
   * - DR2
     - At ss_cold the input pair has about half its ss_hot overdrive, so the eighth decision slips past the 5.6 ns timeout, which does not slow with it. Most codes would lose their LSB and tracking would shrink below 2 ns.
     - serious
     - The timing table holds at both ss corners. Decision within 300 ps at 1 mV and each later bit within 600 ps at both. Conversion at most 0.9 of the timeout at every corner.
     - convert and sine_low at ss_cold and ss_hot, and the sequencer timing bench.
   * - DR3
     - A trim step of 0.8 mV reaches only 24.8 mV, and the step shrinks by 15 to 35 % at ss_cold, so the trim span fails there. A binary search ends up to one full step from zero, not half a step.
     - serious
     - Step about 1.1 mV at tt, at least 0.85 mV where the trim is weakest and at most 1.8 mV where it is strongest. Residual budgeted as one step plus noise, at most 1.9 mV.
     - trim at all four corners, offset_trimmed.
   * - DR4
     - In calibration the short had about 0.2 ns to pull 0.8 V of sampled difference to 0.2 mV. With a live input each vote would follow the input, the trim would run to a rail and the converter would fail, while the offset bench without a sampler would still pass. The short and the sampling switches also overlapped for about 0.1 ns.
     - serious
     - The short is bootstrapped and break-before-make against the sampling switches, and the first comparison in calibration waits about 2 ns. Every converter bench runs its input through wake-up, and convert starts at 3/4 of full scale.
     - convert (wake and code error at both speeds), sine_low.
   * - DR5
     - ready followed the cal_done level, so the last calibration conversion (plates shorted, code near 0 or 255) would raise ready with an error of 31 to 224 LSB, and the search would read the previous conversion's MSB on a shared strobe edge.
     - serious
     - ready is enabled by cal_done as sampled at the conversion's own sampling edge, strobe rises after the register has settled, and the search ignores the first strobe after reset.
     - convert (its code error includes the first ready after cal_done).
   * - DR6
     - The CPU budget assumed half the measured time-point density. A 600-transistor converter would need over 40 minutes for a sine run and about 105 minutes of CI on 8 cores.
     - serious
     - At most 450 transistors, converter benches allowed 60 minutes, offset samples cut to 10 a corner. The 30-minute CI aim is not met and is stated as such.
     - The duration that .ci/run prints (77 minutes in the CI run of commit 76c635a, before ``set xtrtol=7``). The revised plan replaced the transistor count with a simulation-time budget (RV4 below), and the converter benches are allowed 60 minutes each.
   * - DR7
     - Tracking settling left out the vmid bottom-plate switches and the wcs cap corner, giving 2.5 ns for a full-scale step against a 2.0 ns window.
     - moderate
     - Array of about 2.0 pF a side (2.2 pF at wcs) and vmid switches of about 10 ohm, for a 265 ps time constant and 1.8 ns to a quarter LSB.
     - sine_high at ss_cold.
   * - DR8
     - At ff_hot the boosted gate reaches about 2.2 V while the plate still holds 0.2 V, so the switch oxide sees about 2.0 V, above the 1.65 V rating. No row would fail, because the models show no wear.
     - moderate
     - Peak voltage across every bootstrap device at most 1.65 V at ff_hot, held by the stress bench as a project row.
     - stress at ff_hot (row ``stress``).
   * - DR9
     - The standby budget took the search logic's leakage from the fast Liberty view, which is characterised at -40 C, and assumed every off DAC switch sits at a small drain voltage.
     - minor
     - The largest leakage of the kit's Liberty views is added, and DAC switch leakage between 0.4 and 0.8 V is budgeted.
     - standby at ff_hot.

Second review
-------------

A second reading of the plan and the specification found four more cases. Each is listed with what this project does about it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - Every row must hold with the extracted comparator, but the configuration is of kind models and every bench simulates the hand-written comparator, so a layout that unbalances the integration nodes or fails LVS would pass CI.
     - serious
     - The comparator and trim array have a configuration of kind analog (signoff/comparator.toml) with DRC, LVS and extraction, and signoff/dogwood.toml gives the comparator the same layout with parasitics = "c", so every bench that holds the comparator simulates the netlist extracted in the same run.
     - The CI run of commit dc1d709: comparator.toml SIGNOFF PASS, and every dogwood bench on the extracted comparator. The planted layout fault tests/faults/comparator_pair_gates_swapped.patch is caught by LVS, and tests/faults/trim_bit4_half.patch, which changes layout and schematic alike, by trim_step.
   * - SR2
     - The search is clocked by strobe and reads code7, which the register changes a few hundred picoseconds earlier. With an ordinary input delay the flow would report positive slack on a path that fails in silicon, and the co-simulation has no gate delays.
     - serious
     - Not built yet. The search flow must take the least lead of code7 before strobe, measured at the slowest corner, as its input delay, and constrain its outputs to settle before the next sampling edge.
     - Listed in signoff/pending (``search_flow``).
   * - SR3
     - In power-down the sampling switches and the short are open, so both top plates have no DC path to a driven node and drift with leakage.
     - moderate
     - A long-channel NMOS from each top plate to vss, gated by pd, in the short cell. Its capacitance is counted in the top-plate parasitic.
     - standby at ff_hot (rows ``standby_plates`` and ``standby_plates_n``).
   * - SR4
     - A short whose gate is boosted from one plate reaches about 2.2 V when it closes on a full-scale sample, 2.0 V from the other plate.
     - serious
     - The short's boost capacitor is lifted from vss to vmid, so its gate ends near vmid plus vdd whatever the sample. The stress bench closes the short on full-scale samples of both polarities.
     - stress at ff_hot (row ``stress``).

Review of the revised plan
--------------------------

The first cut's measurements changed the timing plan and its budgets, and the revised plan was reviewed again by arithmetic and small behavioural runs. Each finding below is covered in this project as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - A 500 ps cycle for a 20 mV residue left 225 ps for at least five loop gates, which took about 0.6 ns at ss_hot in the first cut. The eighth decision would land at 6.7 ns and the 5.9 ns timeout would force every conversion.
     - serious
     - The cycle is budgeted as the comparator (at most 275 ps for 20 mV) plus the loop gates (at most 400 ps at ss_hot), 675 ps, and the next bit cell is armed from the present cell's capture.
     - sequencer_timing prints ``cycle_ps`` and ``loop_ps`` at every corner, as the sign-off's stretch rows ``budget_cycle`` and ``budget_loop``, which print and gate nothing; convert, sine_low and sine_high print ``eighth_ns_max``, ``eighth_ns_p95`` and ``forced_fraction`` at every corner.
   * - RV2
     - Scaling the trim units keeps the 2.2 to 1 spread of reach and step over the corners, so a 1.1 mV step at tt leaves about 21 mV of reach at ss_cold, and the two corner aims exclude each other.
     - serious
     - The trim is aimed at a reach of at least 26 mV at ss_cold and a step of at most 1.9 mV at ff_hot, with the expected dp and dn wire loads in the schematic. Narrowing the spread is preferred to resizing.
     - trim at all four corners on the extracted comparator (rows ``trim_span`` and ``trim_step`` in both configurations). The drawn trim uses wide fingers and a 0.27 um unit, sized against the 11 fF of drawn wiring on dp and dn. Hand runs of 2026-12-20 gave 26.6 mV of reach at ss_cold and a largest step of 1.90 mV at ff_hot (doc/notes/comparator-layout.md).
   * - RV3
     - Switch, comparator and short put about 29 fF on each top plate, 2 units at the bcs corner, so the range is 0.992 and a full-scale sine clips.
     - serious
     - Cp is counted in fF block by block at bcs and held between 0.62 and 1.26 units by the unit size and the switch and short sizes. The comparator's input stays at 8.6 fF.
     - dac_gain prints ``range_fraction`` and ``cp_units`` at every corner, and sine_low prints ``range_fraction`` (row ``range``).
   * - RV4
     - With xtrtol restored a sine run still costs about 25 to 27 CPU-minutes, and CI would hold about 25 µs of converter time once the mismatch row and a model fault are added.
     - serious
     - Every converter run stays within 30 CPU-minutes and CI within 60 minutes on 8 cores, counted bench by bench. The mismatch row uses 3 samples of convert, and the model-moving fault will be aimed at a short model bench.
     - The duration that .ci/run prints and the CPU minutes of each converter run, reported at each landing.
   * - RV5
     - The model's terms left out codes forced by the timeout, so at 5 % forced conversions it would read about 1.2 dB high.
     - serious
     - The model must hold the conversion time and force bits exactly as the logic does, and print its forced fraction beside the transistors'.
     - Not built yet. The model stands in signoff/pending (``model``) with that rule. The transistor benches already print ``forced_fraction``.

Review of the timing plan after the drawn comparator
----------------------------------------------------

With the extracted comparator the converter decided six bits at tt and four at ss before a timeout built from gate delays, and a decision that landed just before that timeout moved a code output after ready. The timing plan was revised and reviewed again by arithmetic and small behavioural runs of the timing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV6
     - The cycle was budgeted as seven 20 mV decisions, but the seventh decision never sees more than 12.5 mV and the eighth never more than 6.25 mV, so at the budget 88 % of a sine would be forced at a 5.9 ns timeout.
     - serious
     - The cycle is budgeted at the residues that occur, about 667 ps for 20 mV at ss.
     - sequencer_timing limits the seventh and eighth decisions to 6 mV and 3 mV and prints their cycles (``seventh_ps``, ``eighth_ps``) at every corner, timed at 62.5 MS/s where no timeout cuts them. The stretch row ``budget_cycle`` holds the 20 mV cycle to 667 ps, and sine_low and sine_high print ``forced_fraction``.
   * - RV7
     - A 40 fF integration node gives about 525 ps for 20 mV at ss_cold (6.1 ps a fF), not 430 ps, and a 23 fF node reached only 16.5 mV of trim.
     - serious
     - The comparator budget is derived from the node, at most 36 fF extracted and about 490 ps for 20 mV, and the ss rows of sndr_low, sndr_high and convert are stated as at risk.
     - comparator_delay at every corner (stretch rows ``budget_node_cap``, ``budget_decision_20mv`` and ``budget_decision_1mv``).
   * - RV8
     - Blocking captures with the timeout leaves a capture cut off half way, which the bit cell's keeper finishes after the register has closed, so a code output moves after ready.
     - serious
     - A mutual-exclusion element decides between the timeout and the loop's decision, the conversion ends on its settled grant, the grant turns the capture footer off, and ready waits for completion detection on every code output.
     - The arbiter in netlists/timing.spice and the completion detector in netlists/register.spice. end_sweep releases a held decision across the timeout in 10 ps steps at every corner (row ``ready_sweep``, missed at tt in the CI run of commit d539da6 with -206 ps, where a register bit closed between the rails resolved over 0.8 ns; with a clocked keeper in each register bit the CI run of commit ea57b3a gave 382, 550, 419 and 245 ps at tt, ss_cold, ss_hot and ff_hot, doc/notes/register-regeneration.md), convert holds ``ready_margin`` at every corner and both speeds, and the sine records are read only if no code output is between the rails 50 ps after ready.
   * - RV9
     - From ss to ff_hot the loop shrinks to 0.46 of its time and the DAC steps only to 0.65 to 0.71, so at ff_hot the next comparison ends its integration before the weight-32 step has settled.
     - serious
     - The capture and DAC step to a quarter LSB must finish before the next integration ends, at every corner.
     - convert holds the centres of codes 40 and 216. NOR-gated vmid switches settle the large steps in 200 to 300 ps at tt, but the MSB step settles about 100 ps after the next fire, so ``dac_race`` stays pending (doc/notes/cdac-race.md).
   * - RV10
     - A dual-slope timer with k = 2.2 lands at 5.91 to 6.03 ns once the clock input and detector delays are added, multiplies duty-cycle error by 1.45, and a ratio 4.5 % low alone reaches 5.9 ns.
     - moderate
     - Both slopes start at rising edges with two capacitors used in turn, k is chosen from the whole path, and the timeout is held by a row at every corner and over mismatch samples.
     - netlists/timer.spice starts both slopes at rising edges with two capacitors in turn (k = 1.56). Rows ``timeout`` and ``timeout_early`` at every corner and with three mismatch samples at tt, all met in the CI run of commit ea57b3a after the mirror pairs were lengthened (doc/notes/timer-design.md), and sequencer_timing at the crossed corners with the earlier mirrors (doc/notes/crossed-corners.md, not repeated since).
   * - RV11
     - A decision up to 0.7 ns after the grant moved a bit line while the register loaded.
     - serious
     - stop holds both comparator outputs low; open for a decision just before the grant (``decision_at_grant``).
     - Rows ``still_at_load``, ``ready_in_period`` (doc/notes/timing-decision-after-grant.md).
   * - RV12
     - The calibration hold counted a first tracking phase that had not sampled, so the search trimmed on emptied plates.
     - serious
     - Open: a hold that waits for a sampled phase lost ``still_at_load`` (``decision_at_grant``).
     - Row ``wake_offset``, four attempts.

