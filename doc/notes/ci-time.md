# CI time

The sign-off dominates CI. This note holds the run-by-run cost of one clean-clone `.ci/run` and the limits it must fit: 120 minutes for CI as a hard limit, 75 minutes on 8 cores as the current target, and 30 CPU-minutes a run as the plan's budget.

## Measured run

The figures come from `.ci/run` of commit ea57b3a on a clean clone with an empty HOME, on 2026-12-21, on 8 cores. CI took 83 min 56 s and 609 CPU-minutes (user time of the whole run), and ended with SIGNOFF PASS for comparator.toml, SIGNOFF OPEN for dogwood.toml and 82 tests passed. While it ran, the CPU time of every ngspice process was read from /proc every 15 s, and the wall time of a run is the time from its run.sp to the last write of its run.log. Runs shorter than 15 s (most trim and offset searches) are missed by that sampling, so the table accounts for 571 of the 609 CPU-minutes.

| Run | CPU min | Wall min |
|---|---|---|
| sine_high ff_hot | 52.5 | 54.4 |
| sine_low ff_hot | 51.9 | 54.0 |
| sine_low tt | 49.8 | 51.5 |
| sine_high tt | 49.8 | 51.6 |
| sine_low ss_cold | 34.1 | 35.3 |
| sine_high ss_cold | 32.5 | 33.8 |
| sine_low ss_hot | 31.5 | 32.8 |
| sine_high ss_hot | 31.1 | 32.3 |
| convert tt, 62.5 MS/s | 16.9 | 17.6 |
| convert ss_cold, 62.5 MS/s | 16.5 | 17.3 |
| convert ff_hot, 62.5 MS/s | 15.0 | 15.7 |
| convert ss_hot, 62.5 MS/s | 13.9 | 14.6 |
| convert tt, 125 MS/s | 12.7 | 13.3 |
| convert ff_hot, 125 MS/s | 11.8 | 12.3 |
| convert tt, 125 MS/s, samples 3, 2, 1 | 11.6, 10.9, 10.8 | 12.1, 11.5, 11.2 |
| convert ss_cold, 125 MS/s | 8.5 | 9.0 |
| convert ss_hot, 125 MS/s | 6.9 | 7.4 |
| end_sweep, four corners | 6.2 to 7.2 each, 27.3 in all | 6.5 to 7.4 |
| sequencer_timing, four corners and three samples | 4.1 to 5.2 each, 33.0 in all | 4.3 to 5.4 |
| offset, 102 processes sampled over 40 searches | 23.6 | |
| trim, 36 processes sampled | 9.3 | |
| planted fault trim_bit4_half, trim reruns | 4.0 | |
| comparator_delay, four corners | 2.6 | |
| standby ff_hot | 2.1 | 2.3 |
| stress ff_hot | 0.2 | 0.3 |

The sign-off starts the eight sine runs first, so the longest runs do start first. The tt and ff_hot sine runs set the wall time. They end about 52 to 54 minutes in, and the converter, sweep and block runs fill the remaining 30 minutes. 609 CPU-minutes on 8 cores is 76 minutes, so the wall time is about 8 minutes above the CPU total divided by 8.

## Run with the reworked DAC drivers

A clean-clone `.ci/run` of commit 4b4e131 (the NOR-gated vmid switches and the eleven-level staircase) on 2026-12-22, on 8 cores with an empty HOME, was stopped after 65 minutes, because the sine runs at tt and ff_hot had each been killed at the 60-minute time-out. comparator.toml had ended with SIGNOFF PASS. The CPU time of each sine run, read from /proc every 15 s from 30 minutes into the run, was:

| Run | CPU min |
|---|---|
| sine_low tt, sine_high tt | 59.8 and 59.8, killed at the time-out |
| sine_low ff_hot, sine_high ff_hot | 59.8 and 59.5, killed at the time-out |
| sine_low ss_cold, sine_high ss_cold | 50.1 and 49.2 |
| sine_low ss_hot, sine_high ss_hot | 46.5 and 47.4 |

At the ss corners six decisions now fit before the timeout where four did, and those runs cost about half as much again as in the CI run of commit ea57b3a. At tt and ff_hot the number of decisions did not change. A private deck of the converter without the search (the sequencer, both DAC halves and the extracted comparator at trim code 32) cost 830 s with the old drivers and 818 s with the new ones on a staircase of 22 conversions at tt, but 642 s and 774 s on 24 periods of the full-scale sine, side by side. The new drivers therefore cost about a fifth more CPU time on a sine, for a reason not yet found, and that explains the rise at tt and ff_hot. The sine benches now have 90 minutes.

## Against the limits

- The tt and ff_hot sine runs take 50 to 52.5 CPU-minutes, against 41 to 46 in the CI run of commit d539da6. The records are 4 % longer (188 periods against 180), and the rest of the rise came with the clocked register keeper and the reworked timer. That rise was not traced to one of them. The runs end 6 to 8 minutes inside their 60-minute time-out, which leaves too little margin on a loaded machine.
- No setting was changed for simulation speed in this run, so the comparison of simulator settings has not been made yet. doc/notes/simulator-settings.md holds the earlier comparisons of trap, KLU and the largest step.
- The places to cut are, in order of CPU: the wake-up and calibration that each sine run repeats (about 50 of its 188 periods), the four 62.5 MS/s convert runs (62 CPU-minutes), and the offset searches.

## Sine benches started trimmed

The last CI run on record, of the commits up to 315035e, did not finish within 120 minutes. The sine benches therefore no longer repeat the wake-up and the search, which the convert bench already runs at every corner: netlists/dogwood.spice now holds the channel (every block but the search) as a subcircuit of its own, and benches/sine.inc drives its trim pins with code 32, cal_short low and cal_done high three periods after release, each through a kit buffer. In the sine_low run at tt of 2026-12-22 about 23 % of the time points fell before 420 ns, the end of the search, and the record needed 188 periods; the bench now stops after 140. A 14-period run of the new deck at tt took 179.6 s of one core and gave its first ready at 67.7 ns, with codes that follow the sine. The CI run of commit c163ede, below, is the first with it.

A side-by-side piece of the private deck on the first 192 ns at tt cost 437 s with the old DAC drivers and 451 s with the NOR-gated ones, with 9031 and 9475 time points and 26 to 27 % of them rejected, so the fifth that the new drivers cost on 24 periods arises later in that record; where, was not found.

## Run of commit c163ede

A clean-clone `.ci/run` of commit c163ede on 2026-12-22, on 8 cores with an empty HOME, took 62 min 53 s and exited 0: SIGNOFF PASS for comparator.toml and SIGNOFF OPEN for dogwood.toml, 98 tests passed. The CPU time of each converter run was read from ps every 20 s, so each figure may be up to 20 s short:

| Run | CPU min |
|---|---|
| sine_low tt, ss_cold, ss_hot, ff_hot | 26.3, 19.3, 17.6, 28.6 |
| sine_high tt, ss_cold, ss_hot, ff_hot | 26.0, 18.6, 17.6, 29.1 |
| convert 62.5 MS/s tt, ss_cold, ss_hot, ff_hot | 15.3, 14.6, 13.9, 15.7 |
| convert 125 MS/s tt, ss_cold, ss_hot, ff_hot | 10.6, 7.1, 7.0, 12.3 |
| convert 125 MS/s, three mismatch samples at tt | 11.6, 12.3, 12.8 |
| end_sweep, four corners | 6.8, 7.0, 6.5, 7.1 |
| sequencer_timing, four corners and three samples at tt | 3.8 to 5.1 each |
| standby ff_hot, stress ff_hot | 1.7, 0.2 |

Every converter run is now inside the plan's 30 CPU-minutes; the whole run is 2 min 53 s over the plan's 60 minutes and well inside the 120-minute limit. Starting the sine runs trimmed took them from 46.5 to 60 CPU-minutes in the CI run of commit 4b4e131 to 17.6 to 29.1, more than the quarter that the shorter record alone explains; the rest was not traced. The convert staircase grew from 11 to 19 levels and saves 17 more columns, and its runs cost about what they did in the CI run of commit ea57b3a.

## The wake_trim bench

The CI run of commit c2a3ec4, which added the wake_trim bench, did not finish within 120 minutes. Each run of that bench is a wake deck to cal_done and a short trip deck of the whole converter; the row was meant to run 16 of them (four corners, two speeds, two samples), but ran only its 4 at tt until it listed its corners (see the last paragraph). On 2026-12-23 this machine ran about 2.2 times slower per core than in the run of commit c163ede above (convert at ss_hot and 125 MS/s: 13.9 CPU-minutes in the CI run of commit 53b6b7d against 7.0).

The wake deck's step was capped at 50 ps by its print step. `signoff sim` runs of the bench with both samples at once, on 2026-12-23, with /usr/bin/time:

| Corner and speed | Largest step | Trim codes | Offsets | Plates during the search | CPU min, both samples |
|---|---|---|---|---|---|
| ss_hot, 125 MS/s | 50 ps | 63, 32 | 38.01, -0.07 mV | 0.003, 0.361 V | 31.2 |
| ss_hot, 125 MS/s | 200 ps | 63, 32 | 38.01, -0.07 mV | 0.003, 0.362 V | 22.2 |
| ss_cold, 62.5 MS/s | 50 ps | 30, 63 | -0.22, 25.76 mV | 0.597, 0.341 V | 34.7 |
| ss_cold, 62.5 MS/s | 200 ps | 30, 63 | -0.22, 25.76 mV | 0.597, 0.343 V | 27.1 |

Commit 53b6b7d capped the wake deck's step at 200 ps, and kept 50 ps in the trip deck, which takes about 2.5 of each run's CPU-minutes. At 62.5 MS/s the search lasts about 700 ns against 405 ns at 125 MS/s, so those runs cost the most.

The 200 ps cap did not hold. In the clean-clone CI run of commit 53b6b7d on 2026-12-23, the wake decks of the second sample at tt stopped with 'Timestep too small' (at 79.6 ns at 125 MS/s and at 187.6 ns at 62.5 MS/s), and a `signoff sim` run at tt and 125 MS/s gave the same stop, where the same deck with 50 ps ran on past it. The wake deck is back on the 50 ps step, so a wake_trim run costs what the first two rows of the table give.

In that CI run the sign-off ran wake_trim at tt only (4 runs, 31 CPU-minutes, two of them stopped early), because it runs a row with samples at the typical corner unless the row lists its corners. The wake_offset row then listed all four corners, so CI would run all 16. Hand runs of all 16 with the 50 ps step on 2026-12-23 (`signoff sim`, read from ps every 20 s or from /usr/bin/time) took 11.7 to 19.4 CPU-minutes each on this machine, about 260 in all, so the row adds about 230 CPU-minutes to a CI run that took 128 min here with its 4 tt runs.

## The wake_offset row at 125 MS/s

The CI run of commit ddb1f9d, with all 16 wake_trim runs, did not finish within 120 minutes. The sign-off now runs the wake_offset row at 125 MS/s only (8 runs), and `make wake-sweep` runs all 16 outside CI. In the hand runs of 2026-12-23 every run that missed the row at 62.5 MS/s (the second sample at ss_cold, 25.76 mV) missed it at 125 MS/s too, with the same draw, and the runs at 62.5 MS/s are the costly ones, because their search lasts about 700 ns against 340 to 420 ns.

Runs of 2026-12-23, evening, on 8 cores:

| Run | CPU time | Note |
|---|---|---|
| convert, ss_hot, 125 MS/s, alone (`signoff sim`) | 548 s | 7.0 CPU-minutes in the CI run of commit c163ede, 13.9 in that of commit 53b6b7d |
| the first 150 ns of that deck, alone | 117 s | |
| the same, eight copies side by side | 131 to 144 s each | 1.12 to 1.23 times the time alone |
| wake_trim at tt, both samples and both speeds, 50 ps step (`signoff sim`) | 2645 s for the 4 runs | offsets -0.708 and -0.073 mV, codes 30 and 32 |
| the same with a 100 ps step | 2398 s for the 4 runs | the same codes and offsets, plates within 2 mV |

The 100 ps step saved only 9 % of the wake_trim runs at tt and was not run at the other corners, so it was not taken. With `rusage`, the wake deck at tt, 125 MS/s and seed 1 took 498 s: 10176 accepted and 2131 rejected time points, 4.0 Newton iterations a point, and 85 % of the time in loading the devices. The first 150 ns of the convert deck at ss_hot took 3.4 iterations a point, with 83 of 3395 points rejected. During the search every vote compares shorted plates, so the comparator regenerates from its offset alone, and that is the likely source of the rejected points; it was not probed further.

The CI run of commit 790c208, below, measures the cost of the 8 runs: 61 CPU-minutes in all, in a run of 82 minutes.

## Run of commit 790c208

A clean-clone `.ci/run` of commit 790c208 on 2026-12-23, on 8 cores with an empty HOME, took 81 min 56 s: SIGNOFF PASS for comparator.toml, SIGNOFF OPEN for dogwood.toml with every failing item in signoff/pending, and 122 tests passed. The wake_offset row ran its 8 runs at 125 MS/s, with the same codes and offsets as the hand runs. The CPU time of each converter run was read from ps every 20 s, so each figure may be up to 20 s short; all ngspice runs together came to about 550 CPU-minutes.

| Run | CPU min |
|---|---|
| sine_low tt, ss_cold, ss_hot, ff_hot | 34.4, 27.6, 25.9, 37.9 |
| sine_high tt, ss_cold, ss_hot, ff_hot | 33.8, 26.9, 24.5, 38.2 |
| convert 62.5 MS/s tt, ss_cold, ss_hot, ff_hot | 18.1, 16.1, 15.6, 19.1 |
| convert 125 MS/s tt, ss_cold, ss_hot, ff_hot | 12.3, 8.1, 7.9, 13.7 |
| convert 125 MS/s, three mismatch samples at tt | 13.3, 14.0, 15.0 |
| wake_trim 125 MS/s, samples 1 and 2: tt, ss_cold, ss_hot, ff_hot | 8.5 and 8.7, 7.0 and 6.2, 6.2 and 7.8, 8.0 and 8.4 |
| end_sweep, four corners | 7.0, 7.1, 6.4, 8.0 |
| sequencer_timing, four corners and three samples at tt | 4.2 to 5.2 each |
| offset and trim, every search | 16.5 in all |

The sine runs at tt and ff_hot are above the plan's 30 CPU-minutes a run, and the whole run is above its 60 minutes. This machine ran about 1.3 times slower than in the run of commit c163ede (sine_low at tt: 34.4 against 26.3 CPU-minutes) and about 1.6 times faster than in the run of commit 53b6b7d (55.0).

