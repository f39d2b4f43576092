# Decision after the grant moved a bit line while the register loaded

## What failed

At ss_cold and 125 MS/s the reworked DAC drivers let six decisions fit before the timeout, so the timeout's grant often comes while a slow comparison is still in flight. A decision that came up to 0.7 ns after the grant still captured, and its bit line rose inside the register's load window. The register then closed on a bit line between the rails, its clocked keeper needed up to 0.8 ns to take the code bit to a rail, and in a run outside the project ready came as a runt pulse after the next sampling edge. The eleven convert levels put no decision there, and end_sweep releases an ideal decision, so no row saw it.

The convert staircase now has 19 levels. The last eight alternate the centre of code 32 with the centre of code 224 and levels 0.05 and 0.1 LSB beside it. The convert bench also saves the grant, the load window (ld) and the sixteen bit lines, and prints:

- ready_lead_ps: the least time from a conversion's ready standing at its rail, with every code output at a rail, to the next sampling edge (row ready_in_period, at least 100 ps);
- moving_at_load: the conversions in which a bit line moves by more than a tenth of the supply while the register loads, or stands between the rails when it closes (row still_at_load, none allowed);
- late_captures: the conversions in which a bit line rises after the grant (printed, no row).

With the netlists of commit 1d35183 the new staircase at ss_cold and 125 MS/s (`signoff sim signoff/dogwood.toml convert --corner ss_cold --at speed=1`, 2026-12-22) gave moving_at_load 5 and late_captures 11. In the five, bit 3's bit line rose 0.33 to 0.42 ns after the grant and moved from about 0.45 V to 0.95 V inside the window. ready_lead_ps was 474 ps there, so no runt came out in this run. A private deck (the channel trimmed to code 32, no search, the centre of code 32 alternating with 26 levels 0.02 to 0.05 LSB apart within 0.3 LSB of the centre of code 224, run by hand at ss_cold) showed bit 3 capturing 0.42 to 0.70 ns after the grant in 7 of the 26 levels, and at one level the register loaded that late decision and read 220 where the others read 216.

## Cause

A grant raises stop, which turns the loop's footer off and lifts eval to vdd. An armed cell's foot reaches eval only through the arm's NMOS, so it stops a threshold below vdd, about 0.6 V at ss_cold. The comparator is reset only several gates after the grant, through timeout, go and the firing gate. A decision that regenerates in that time turns the capture device on, and the capture node falls towards the foot's level. That is near the trip point of the cell's output inverter, so the bit line rises part way and the cell's weak keeper finishes the capture slowly, often inside the load window.

## Fix

Two 2 um NMOS in netlists/loop.spice hold both comparator outputs low while stop is high, from two gates after the grant until the next sampling edge. The arbiter grants only while both outputs are below the valid detector's low switching point, so no capture has begun, and from then on a late decision reaches no capture stack. The pending bit is forced as the timeout intends. At the same settings as above, moving_at_load is 0 and ready_margin_ps 706 ps (319 before). late_captures is still 5: in those conversions a decision came in the 0.2 ns between the grant and the clamps, and its capture finished 0.2 ns before the window opened, with the bit line at its rail through the window. The same private deck gave no capture after the grant at any of its 26 levels.

## Attempts

1. Clamps gated by the grant itself were written first and not run through, because the grant times the timeout rows, whose later capacitor sits 14 ps inside its 5.85 ns limit at ss_hot.
2. Clamps gated by a kit inverter from grant_b: sequencer_timing at ss_hot printed tracking 1.819 ns against 1.83 ns before, because the inverter loads the end path.
3. Clamps gated by stop (kept): at ss_hot timeout 5.836 ns, timeout_early 5.705 ns and tracking 1.828 ns, as before.

## ready close to the next edge at ss_hot

With the clamps, the new staircase at ss_hot and 125 MS/s printed ready_lead_ps 54 ps, and 47 ps with the netlists before them, so this predates the clamps. In the conversions of the centre of code 32 that follow a level near code 224, four code outputs fall. A falling output leaves the completion detector's window through its weak 0.15 um PMOS, so complete came back 0.45 ns after the outputs had settled, and the ready wait (a 0.3 um PMOS charging the slow node) took another 0.32 ns. ready stood at its rail 54 ps before the next sampling edge.

1. The detector's low side at twice its width (0.3 um PMOS, 2 um NMOS) was tried and reverted: ready_lead_ps became 50 ps at ss_hot and 78 ps at ss_cold (from 440 ps), for a reason that was not traced.
2. The wait's PMOS at 0.5 um (kept): ready_lead_ps 157 ps at ss_hot and 548 ps at ss_cold, ready_margin_ps 608 and 617 ps there, and end_sweep at ff_hot 278 ps.

## Still open at ss_hot

The clean-clone CI run of commit c163ede refused the sine_high record at ss_hot. In a 19-period copy of that deck with the grant, the clamps' gate, the comparator outputs and the bit-3 nodes saved, run by hand, the conversion sampled at 132.3 ns goes as follows. The bit-3 decision starts to regenerate at 5.75 ns, the grant passes half the supply at 5.83 ns while outp is still at 0.15 V, below the valid detector's switching point, and stop rises 0.15 to 0.25 ns later. outp reaches 0.86 V at 6.05 ns against the half-on clamps and falls only when the comparator resets at 6.2 ns. Bit 3's capture node falls to 0.43 V and its bit line stops at 0.47 to 0.49 V through the whole load window (6.25 to 6.65 ns), so code2 closes between the rails and takes 0.7 ns to fall. ready rises at 7.27 ns and falls again at 7.45 ns, when the completion detector reports code2 between the rails 0.5 ns after it passed its window, and rises once more 50 ps after the next sampling edge. still_at_load does not see it in the convert staircase, because no level there starts a decision that close to the grant.

4. Clamps driven from a copy of the arbiter's filter, so that they close together with the grant (tried and reverted): in the same 19-period deck every conversion raised one ready inside its period, and the bit-3 decision of the conversion at 132.3 ns moved no node. But the copy loads lock_t and lock_v, and sequencer_timing at ss_hot printed timeout 5.869 ns (at most 5.85) and tracking 1.783 ns (at least 1.8).

5. Clamps gated by a kit inverter from grant_b, as in attempt 2, so that they close about 0.1 ns earlier than through stop (tried and reverted): in the same 19-period deck the conversion at 132.3 ns moved no node, outp peaking at 0.58 V before the clamps held it, and sequencer_timing kept timeout 5.836 ns and tracking 1.819 ns at ss_hot. But convert at ss_hot and 125 MS/s then printed moving_at_load 3: in one conversion the clamps cut bit 3's capture part way and its bit line stood at 0.41 to 0.45 V through the window, and in two others a capture ran into the window.

In the CI run of commit c163ede the third mismatch sample of convert at tt also moved a bit line while the register loaded in one conversion (moving_at_load 1; the row reads the nominal runs only).

What is left is a capture cut part way, which the bit cell's weak keeper cannot finish before the window. Two bit cells with a stronger latch were tried next.

6. The keeper's pull-down at 0.6 um in series with a 0.6 um device gated by rst_b, so that it never fights the precharge, in place of the 0.15 um pull-down (tried and reverted). `signoff sim` runs of 2026-12-23 at 125 MS/s kept every row that holds now at ss_hot (still_at_load 0, ready_in_period 142 ps, ready_margin 556 ps), ss_cold (0, 572 ps, 616 ps) and ff_hot (code error 1.1 LSB, ready_margin 295 ps); sequencer_timing at ss_hot printed timeout 5.8355 ns and tracking 1.8278 ns, and end_sweep at ff_hot 278.6 ps. In the 19-period copy of the sine_high deck at ss_hot the conversion at 132.3 ns raised one ready inside its period, but bit 3's bit line still rose from 0.88 V to its rail inside the load window. At tt the second mismatch sample of convert read 3 LSB (convert_mismatch, at most 2, a row met since commit 569ed6e): at the centre of code 175 the bit-4 decision came 1.14 ns after bit 5 (0.96 ns in the nominal run), the mark of a residue very close to its threshold, and went the other way, and bit 1 was then forced, so the code read 178. With the old 0.15 um pull-down and two idle devices per cell in the places of the new ones, so that the netlist holds the same devices in the same order as in this attempt, the same sample read 174 (2 LSB), which points at the stronger latch, not at a reshuffled mismatch draw.

7. A pull-down of three 1.2, 0.8 and 1.2 um devices in series on each side, gated by the bit line, by stop and by rst_b, so that it joins the latch only after a grant (tried and reverted). sequencer_timing at ss_hot kept timeout 5.8349 ns and tracking 1.8276 ns, but convert at ss_hot and 125 MS/s read 24.05 LSB where it reads 16 now (a pending row, but worse): the first device's drain slows every capture, and fewer decisions fit before the timeout.

A bench outside the project, one bit cell at ss_hot with its bit lines loaded with 40 fF (an estimate), outp raised to 0.9 V and pulled down again at a swept time, shows why neither is enough. With the present cell a capture cut with the capture node at 0.33 V took 900 ps to bring its bit line to 90 % of the supply, and one cut at 0.37 V did not get there in the 2.7 ns that the run went on. With attempt 7 a cut at 0.35 V took 871 ps, and with a small local inverter driving a 0.6 um pull-down (a variant not run in the converter) a cut at 0.39 V took 560 ps, while an uncut capture became 20 ps slower. Near the trip point the devices of these latches are barely on at 1.08 V, so a cut capture resolves with a time constant of order 100 ps, against about 0.2 ns from the clamps to the load window at ss_hot. The timeout rows leave no room to open the window later (timeout 5.836 ns at ss_hot against at most 5.85, and 5.51 ns in a mismatch sample against at least 5.5), and ready_in_period leaves 157 ps at ss_hot.

A forbid that closes with the grant was tried once more.

8. Clamps driven from a copy of the arbiter's filter at a quarter of the size of attempt 4 (0.5 um PMOS, 0.3 um NMOS), in place of the clamps on stop (tried and reverted). sequencer_timing at ss_hot printed timeout 5.8461 ns and tracking 1.8122 ns, both met, and in the 19-period sine_high copy at ss_hot outp of the conversion at 132.3 ns peaked at 0.35 V and no bit line moved in any load window. But convert at 125 MS/s printed still_at_load 1 at ss_hot and at ss_cold: at ss_hot the clamps cut a bit-3 capture at the grant, and bn3 stood at 0.49 to 0.57 V through the window; the code error at ss_hot became 23.95 LSB.

Every place of the forbid so far leaves a window in which a decision is cut part way: the clamps close at some time after the grant, and a decision that is regenerating then leaves its capture node wherever it stands. Moving the forbid changes which conversions fall in that window, not whether one can, and a latch in the bit cell at 1.08 V does not finish a cut capture in the 0.2 ns left. The case stays open as decision_at_grant in signoff/pending.

## Other runs of the kept fix (`signoff sim`, 2026-12-22)

| Bench | Corner | Figures |
|---|---|---|
| convert, 125 MS/s | tt | code error 2 LSB, ready_lead 1136 ps, ready_margin 441 ps; mismatch samples 2, 2 and 2 LSB (before the 0.5 um wait) |
| convert, 62.5 MS/s | tt | code error 1 LSB, ready_margin 447 ps (before the 0.5 um wait) |
| end_sweep | tt | ready_margin 441 ps (364 before) |
| end_sweep | ff_hot | ready_margin 313 ps (166 before), 278 ps with the 0.5 um wait |
