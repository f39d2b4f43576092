# Conversion timer

The timer in netlists/timer.spice raises expire a fixed fraction of the clock period after each rising clk edge, so the timeout follows the period and not gate delay. Two MIM capacitors, a and b, are used in turn. A toggle flip-flop (a kit DFF with D from its own inverted output, reset by pd) picks the capacitor for each period. During one whole period the charge current I from Xp_source ramps one capacitor up. From the next rising edge the sink Xn_sink pulls it down with k·I, so it comes back to its start level T/k after the edge, while the other capacitor takes its turn at charging.

Each capacitor has its own level detector. When it trips, the sink is steered to a dump path and the capacitor holds at the level where its discharge stopped. The next charge starts from that held level, so the discharge always removes exactly the charge the ramp added, and the detector's threshold and delay drop out of the timeout. The stop is made later than the request by a delay gate, which cancels most of the flip-flop's clock-to-output delay that starts each discharge. The request itself is the discharging capacitor's detector, gated by the phase and by clk low, so expire falls with the next rising clk edge through one gate.

The ratio k comes from two mirror pairs, k = (6.225 / 3) × (3 / 4) = 1.56 with the drawn sizes. Xn_mirror and the sink Xn_sink share nbias, and the diode Xp_ref and Xp_source share pbias, so only the ratio within each pair sets k and the reference device Xn_ref drops out. Each pair is built from one finger size at one length. The capacitor value cancels, because each capacitor is charged and discharged by itself. At 62.5 MS/s speed low puts a second resistor in series with the reference, which about halves I and k·I, so the ramps keep their swing and the timeout doubles.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | converter clock through a kit buffer, rising edge is the sampling instant |
| speed | input | 1 for 125 MS/s, 0 for 62.5 MS/s |
| pd | input | power-down, active high |
| expire | output | timeout request, high from about 5.6 ns after the rising edge until the next one |
| vdd, vss | supply | 1.08 to 1.32 V |

## Power-down and wake-up

In power-down the resistor is cut off, nbias is pulled to vss, pbias and both capacitors are pulled to vdd, and the flip-flop is held in reset with its clock gated off inside the block. No node floats and no static current flows. The clock keeps running, so clk only drives pins that pump no charge into the block's supply (the lower input of the and gate and the pin next to the output of the expire gate).

When pd falls, both capacitors start from vdd, above their steady levels, and walk down over a few periods. While the charge current still grows, a discharge runs faster than the charge before it, which gives early requests. A slow ramp (Xwake_p into the gate capacitance Xwake_c) therefore blocks expire until 45 ns after pd falls at tt and 68 ns at ss_hot, in private runs of the block deck. The earliest request after pd falls is printed as expire_min_ns.

The mirror gates (about 110 µm² on nbias and 28 µm² on pbias) are too large for the 7.6 µA reference to charge within the wake block. While kick is high, a copy of the reference at seven times the current (Xr_kick and Xn_kick_ref, seven copies of Xr_fast and Xn_ref) drives nbias through Xn_kick. In private runs of the block deck nbias came within a few mV of its final level about 20 ns after pd fell at each of the four locked corners. A short-channel copy of the pbias branch (Xn_kick_mirror into Xp_kick_ref) drives pbias through Xp_kick. It does not track the long mirror devices, and is sized so that pbias lands a few mV low at tt, which makes the first requests late rather than early. kick is a nor of pd and the wake ramp, and the ramp passes the nor threshold before the threshold of the nand that makes asleep, which also waits for kick_b. Requests are therefore never released while the kick is on. The copy follows Xr_fast alone, so at 62.5 MS/s it drives nbias to its 125 MS/s level and nbias comes down to its final level after the kick.

While clk is high the detectors are ignored, because the capacitor that starts its discharge has only just risen back past its detector's threshold. The blanking signal is delayed by a kit delay gate so that it never opens before the flip-flop has switched.

## Testbench

benches/timer.sp drives clk from a 50 ps edge source through sg13g2_buf_1, releases pd through a kit buffer 0.2 ns after the sixth clock edge, drives speed through a kit buffer and loads expire with 10 fF. pd falls just after an edge, so the capacitor that discharges first has the most time before the first edge. The deck runs 32 periods at 125 MS/s, then resets with speed low and runs 24 periods at 62.5 MS/s. It prints:

| Figure | Meaning |
|---|---|
| expire_ns | latest request delay over the settled periods (20th edge after pd on) at 125 MS/s |
| expire_min_ns | earliest request delay over every period after pd falls at 125 MS/s |
| expire_slow_ns | latest settled request delay at 62.5 MS/s |
| fall_ps | latest fall of expire after the next rising edge, settled periods |
| missing_fast, missing_slow | settled periods without a request |
| run_current_ua | supply current averaged over the settled periods at 125 MS/s |
| pd_current_na | supply current in power-down, averaged over three whole clock periods after settling |

Delays are taken at vdd/2 on the buffered clk and on expire. To run the deck, write a private configuration of kind models with cells = ["timer"], the four locked corners of signoff/dogwood.limits.toml and the five crossed corners of benches/crossed.toml, then call `signoff sim CONFIG timer` from the project root. Add `--corner tt --samples 3` for the mismatch samples. The deck sets reltol=1e-4 and a 25 ps step limit, because a 20 ps step limit stopped ngspice with "timestep too small" at clock edges.

## Results

### Converter figures

The timeout rows are judged on sequencer_timing, which takes the timeout as the arbiter's grant (see In the converter). These runs were made on the final netlist from the project root:

```
PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/dogwood.toml sequencer_timing --corner tt --samples 3 --out build/dev/st_a3_mc
PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/dogwood.toml sequencer_timing --corner CORNER --samples 0 --out build/dev/st_a3_CORNER
```

CORNER is ss_cold, ss_hot and ff_hot. The run with --samples 3 also runs tt without mismatch. The window for timeout_ns and timeout_early_ns is 5.5 to 5.85 ns, and track_ns must be at least 1.8 ns.

| Run | timeout_ns | timeout_early_ns | track_ns |
|---|---|---|---|
| tt | 5.604 | 5.554 | 2.177 |
| ss_cold | 5.776 | 5.685 | 1.885 |
| ss_hot | 5.837 | 5.704 | 1.827 |
| ff_hot | 5.781 | 5.754 | 2.059 |
| tt, sample 1 | 5.752 | 5.712 | 1.746 |
| tt, sample 2 | 5.621 | 5.545 | 2.137 |
| tt, sample 3 | 5.542 | 5.513 | 2.241 |

Every timeout row and the tracking row were met, and all four runs completed and were judged by signoff. The stretch rows budget_loop, budget_cycle and budget_msb were missed in every run (413 ps, 844 ps and 0.81 ns at tt). They were not run before the rework for comparison.

The tracking row is judged at the corners only. In sample 1 the longer timeout leaves 1.746 ns of tracking, which is not a row.

### Block figures

The reworked block was run at tt alone, with the private configuration of the Testbench section, `signoff sim build/dev/timer.toml timer --corner tt --samples 0 --out build/dev/blk_a3_tt`. It gave expire_ns 5.513, expire_min_ns 5.460, expire_slow_ns 10.74, fall_ps 57, run_current_ua 48.5 and pd_current_na 6.9, with no missing period. The same command on the netlist before the rework gave expire_ns 5.465, expire_min_ns 5.418, expire_slow_ns 10.68, run_current_ua 48.8 and pd_current_na 5.9 (build/dev/base_blk_tt). The earliest request at tt is the settled delay of the earlier capacitor, not a wake-up transient, and it is below the 5.5 ns floor in both versions. In the converter the arbiter adds 80 to 200 ps to it.

The figures below come from the first cut of netlists/timer.spice (sink 4.08 um, without Xsink_off and without the rework) and benches/timer.sp, from `signoff sim build/dev/timer.toml timer` for the nine corners (folder build/dev/final) and `signoff sim build/dev/timer.toml timer --corner tt --samples 3` for the fixed-seed mismatch samples (folder build/dev/mismatch). The reworked block was not run at these corners. missing_fast and missing_slow were 0 in every run. The window for expire_ns is 5.55 to 5.70 ns, expire_min_ns must not fall below 5.5 ns, expire_slow_ns must lie in 10.6 to 11.6 ns and fall_ps must stay under 200 ps.

| Corner | expire_ns | expire_min_ns | expire_slow_ns | fall_ps | run_current_ua | pd_current_na |
|---|---|---|---|---|---|---|
| tt | 5.573 | 5.525 | 10.90 | 57 | 48.8 | 5.8 |
| ss_cold | 5.697 | 5.628 | 10.91 | 90 | 36.4 | 1.5 |
| ss_hot | 5.738 | 5.548 | 10.95 | 92 | 38.1 | 6.4 |
| ff_hot | 5.714 | 5.692 | 11.08 | 41 | 66.8 | 143 |
| ss_cold_high | 5.538 | 5.494 | 10.83 | 56 | 50.8 | 0.7 |
| ff_hot_low | 5.710 | 5.673 | 10.97 | 57 | 49.3 | 117 |
| ss_cold_bcs | 5.672 | 5.590 | 10.51 | 91 | 38.3 | 1.5 |
| ss_hot_bcs | 5.731 | 5.638 | 10.75 | 91 | 40.7 | 6.4 |
| ff_hot_wcs | 5.738 | 5.712 | 11.39 | 41 | 59.9 | 143 |
| tt, sample 1 | 5.707 | 5.591 | 11.21 | 57 | 48.9 | 2.9 |
| tt, sample 2 | 5.734 | 5.663 | 11.30 | 58 | 48.7 | 3.3 |
| tt, sample 3 | 5.470 | 5.449 | 10.76 | 58 | 48.6 | 4.2 |

The pd current at ss_cold and ss_cold_bcs printed as -1.5 nA, which is the size of the averaging error, so the table gives its magnitude.

## Open items

The timeout rows are met at the four locked corners and in the three mismatch samples, but with little margin. Sample 3 gives an earlier timeout 13 ps above the 5.5 ns floor, and ss_hot a later timeout 13 ps below the 5.85 ns ceiling. The first two items concern the rework. The others come from the first cut of the block and were not checked again.

- The timeout still spreads about 0.8 % (one sigma) with mismatch, by a DC estimate of k over 200 samples at tt (build/dev/mc) (about 0.6 % from the NMOS pair and 0.5 % from the PMOS pair). A longer NMOS pair matches better but moves the timeout up at ff_hot. In private runs of the block deck at ff_hot (build/dev/probe) the move was about 0.09 ns at 12 um and 0.22 ns at 16 um, against a few ps at tt, and a split sink (4 um over 12 um) moved it as far as a 16 um one. Neither the sink's headroom nor the DC ratio explains the shift, and it was not traced in the time given. A longer PMOS pair matches better but its diode Xp_ref settles too slowly after wake-up, and a short-channel kick copy cannot place pbias at every corner.
- At ss_cold the pbias kick leaves pbias a few mV high when asleep falls, so the first request after wake-up came 0.15 ns early (5.40 ns against a settled 5.54 ns) in a private run of the block deck at ss_cold (build/dev/probe/settle_finssc.sp). In sequencer_timing the timed conversions start 82 ns after pd falls, when pbias has settled.
- The requests spread from 5.49 to 5.74 ns over the corners, against a window of 5.55 to 5.70 ns. Only ss_cold and ss_cold_bcs keep every request inside it. At ss_cold_high and in mismatch sample 3 the earliest request (5.494 and 5.449 ns) is also below the 5.5 ns floor. Part of the spread is an alternation between the two capacitors of 45 to 95 ps, which comes from the different delays of the flip-flop's two outputs and of the gate inputs they drive. The rest follows temperature more than gate delay, and was not traced to its cause in the time given.
- In power-down the block draws 117 to 143 nA at ff_hot and ff_hot_low, against a few nA. At tt and the ss corners it draws under 7 nA, so this is subthreshold leakage. A hand run of the power-down interval at ff_hot (build/dev/dbg/ffb_nokitlogic.sp), with every kit cell replaced by ideal sources at its power-down levels, drew 30 nA against 130 nA for the whole block in the same deck, so about 100 nA is the kit cells' leakage and about 30 nA that of the hand-sized devices.
- The first cut used 27 hand-sized transistors and 104 in kit cells (131 in all), well above the 40 to 60 aimed at. The flip-flop (34) and the three delay gates (24) are the largest part. The kick adds 12 hand-sized transistors (7 of them the copies in Xn_kick_ref) and 8 in kit cells.
- The running current is 36 to 67 µA. At tt the bias and the detector loads take about 22 µA (after the rework reference 7.6 µA, pbias branch 3.2 µA, I 4.2 µA, k·I 6.5 µA), and the rest is the slow trip edges through the detectors' second stage and the logic.
- At ss_cold_bcs the 62.5 MS/s timeout is 10.51 ns, just below 10.6 ns.

## Design failures and fixes

| Failure | Cause | Fix |
|---|---|---|
| ngspice stopped with "timestep too small" at clock edges, even with only the bench buffers in the deck | an ngspice breakpoint problem with a 20 ps step limit on these sources | 10 ps print step with a 25 ps step limit in the deck |
| expire pulsed at the falling clk edge at ss_hot | the capacitor that had just started charging still had its detector tripped when clk fell | the request is gated by the phase, so only the discharging capacitor's detector counts |
| about 100 nA in power-down with the clock running | clk on the and gate's upper NMOS pumped its inner node from vdd every period, and the averaging window held three falling edges and two rising ones | clk moved to the lower input, and the window spans three whole periods |
| early requests down to 4.2 ns during wake-up | the mirrors settled over about 60 ns, and a charge current still growing between a charge and the next discharge shortens the timeout | smaller reference devices (Xn_ref, Xp_ref), and requests blocked for about 40 ns after pd falls |
| k about 12 % above the drawn ratio and 5 % different between tt and ff_hot | mirror pairs of unequal finger width | both pairs built from equal fingers |
| the discharge started up to 2 ns late at ss_hot | detectors with a gate-grounded or stacked load had too little gain for a 0.2 V swing, so they had not recovered by the next edge | a short-channel NMOS detector with a 2 µA load, a long-channel second stage, and the detectors ignored while clk is high |
| the capacitor that should start charging was discharged for about 0.3 ns at each edge | the blanking opened on clk before the flip-flop had switched | the blanking signal is taken through a delay gate (Xck_late) |
| requests 0.16 ns later at ss_hot than at tt | the flip-flop's delay starts every discharge and grows with gate delay | the stop path runs through a longer delay gate (dlygate4sd3) than the request path |
| the timeout spread about 2.5 % (one sigma) over the mismatch samples, and two of three samples left the window in sequencer_timing | the four mirror devices alone, at 1.5 % sigma on k by a DC estimate (the small PMOS pair 1.2 %, the NMOS pair 0.9 %). In private runs of the block deck with those four free of mismatch (build/dev/runs/varA_s1 to varA_s3) the samples fell within 0.02 ns of tt, and Xn_ref drops out of k | the NMOS pair at 12 um and the PMOS pair at 4 um with unchanged W/L, the sink retrimmed to 6.225 um, and a kick that charges the larger gates at wake-up |
| with the larger mirror gates and no kick, requests came as early as 4.1 ns for 100 ns after wake-up | the 8 µA reference took over 100 ns to charge the mirror gates | the kick, and asleep taken from a nand with kick_b so that requests stay blocked until the kick has ended |
| with a kick copy of the pbias branch built from the long mirror devices, pbias settled more slowly than without it | the copy's 128 µm² of gate loaded nkick | a short-channel copy, sized to land pbias slightly low |
| the block drew 0.6 µA more than before the rework | the longer mirror devices carry a little more current at the same W/L | Xr_fast lengthened from 25 to 27 um, with Xr_kick following it |
| at ss_hot the second timed conversion of sequencer_timing lost its MSB decision | with Xwake_p at 15 um and the nor and nand on the wake ramp, asleep fell 89 ns after pd, during that conversion | Xwake_p back at 12 um, so asleep falls 68 ns after pd at ss_hot |

## In the converter

In netlists/timing.spice the timer's expire request meets the arbiter, and the timeout that the sign-off judges is the arbiter's grant. The grant comes 80 to 200 ps after the request, more at the ss corners, so the sink was widened in steps to bring the grant into 5.5 to 5.85 ns. sequencer_timing (`signoff sim signoff/dogwood.toml sequencer_timing`, hand runs of 2026-12-21) gave these grants, later and earlier of the two capacitors, with the tracking window:

| Xn_sink width | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 4.08 um | 5.66 and 5.62 ns, 2.11 ns | 5.90 ns, 1.74 ns (arbiter of the first cut) | 5.91 and 5.77 ns, 1.74 ns | 5.77 and 5.75 ns, 2.07 ns |
| 4.12 um | 5.62 and 5.58 ns, 2.16 ns | 5.83 and 5.77 ns, 1.84 ns | 5.88 and 5.72 ns, 1.78 ns | 5.74 and 5.72 ns, 2.11 ns |
| 4.15 um | 5.58 and 5.54 ns, 2.20 ns | 5.80 and 5.73 ns, 1.86 ns | 5.86 and 5.67 ns, 1.80 ns | 5.70 and 5.68 ns, 2.14 ns |

The first cut's mirrors ended at 4.17 um. At ss_hot the two capacitors then differed by about 190 ps, against 45 to 95 ps in the block testbench, and that spread alone filled half of the window. With the reworked mirrors the difference at ss_hot is 133 ps, and the figures are in Results.

The mirrors were reworked in three steps, each run through sequencer_timing at tt with three samples and at the three other corners (folders build/dev/st_a1_*, build/dev/st_a2_* and build/dev/st_a3_*), in the same form as the Results table:

| Step | tt | ss_cold | ss_hot | ff_hot | samples 1, 2, 3 |
|---|---|---|---|---|---|
| before the rework, 4.17 um (earlier runs, not repeated here) | 5.56 and 5.51 ns | 5.78 and 5.71 ns | 5.85 and 5.64 ns | 5.68 and 5.66 ns | 5.80 and 5.78, 5.52 and 5.46, 5.47 and 5.45 ns |
| 1. NMOS pair 12 um, PMOS pair 4 um, sink 6.225 um, kick | 5.60 and 5.54 ns | 5.78 and 5.68 ns | 5.82 and 5.75 ns | 5.80 and 5.77 ns | 5.75 and 5.70, 5.62 and 5.54, 5.53 and 5.50 ns |
| 2. as 1, with Xr_fast at 27 um | 5.60 and 5.55 ns | 5.78 and 5.68 ns | 5.80 and 5.75 ns | 5.78 and 5.75 ns (first of the deck's two transients, the run timed out in the second) | 5.76 and 5.72, 5.63 and 5.55, 5.54 and 5.51 ns |
| 3. as 2, with Xwake_p back at 12 um (final) | 5.60 and 5.55 ns | 5.78 and 5.69 ns | 5.84 and 5.70 ns | 5.78 and 5.75 ns | 5.75 and 5.71, 5.62 and 5.54, 5.54 and 5.51 ns |

Step 1 met every timeout row but drew 49.4 µA in the block at tt, against 48.8 µA before. Steps 1 and 2 had Xwake_p at 15 um, and at ss_hot asleep then fell 89 ns after pd, after the first timed conversions of sequencer_timing had started. The second conversion lost its MSB decision (msb_ns 9.2 ns, against 1.2 ns in an intermediate run with Xwake_p at 12 um, build/dev/st_v9_ss_hot), although the timeout rows, taken in the third and fourth conversions, were met.

One more failure was met in the converter. At ss_cold the operating point of sequencer_timing did not converge, because in power-down the sink's drain was reached only through an NMOS steering switch from a capacitor held at vdd, which left it near vdd less a threshold and barely driven when cold. A PMOS (Xsink_off) now holds the drain at vdd in power-down, where no current can flow through it.
