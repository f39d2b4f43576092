# DAC steps unsettled at the next comparison

## What failed

At ff_hot the reworked converter made no forced conversion and still read one convert level 16 LSB low (code 159 for 175). A hand run of the convert deck at ff_hot and 125 MS/s with probes on the top plates, the comparator clock and outputs and the bit lines (netlists of commit 636eec7) shows the cause in that conversion:

| Event (conversion of code 175) | Time |
|---|---|
| bit 6 decided (comparator output at vdd/2) | 429.05 ns |
| bn6 at vdd/2 | about 429.18 ns |
| comparator fired for bit 5 | 429.28 ns |
| top-plate difference at that fire | -72 mV, on its way to +95 mV |
| difference within 3 mV of its final value | about 429.60 ns |

The comparator fired about 110 ps after the bit line rose and saw a plate difference that was still changing sign, so bit 5 was decided wrong. Every conversion of that record shows the same pattern, and the loop of the reworked sequencer leaves about the same time at every corner.

## Causes

The weight-32 step settled much more slowly than the MSB step. A variant of the cdac_settle deck that moves d5 and u5 instead of d6 and u6 gave the difference within 1.6 mV after 525 ps at ff_hot and 629 ps at ss_cold, against 298 ps and 422 ps for the MSB. Two things made it slow:

- Weights 32 to 4 drove their vss switch straight from the bit line while the vmid pair closed one inverter later, so both conducted at once and vmid fell from 0.40 V to 0.32 V.
- A single inverter of 3.9 to 5.2 um drove about 0.5 pF of pair and switch gates for weight 32, which gave 150 to 240 ps edges.

## Attempts

1. Three stages to each gate (drivers of weights 32 to 4 as a tapered chain: d through three inverters to the vmid pair gate and a fourth to the vss switch, u through three to the vref switch and pair gate), vref switches of weights 32 to 4 widened from 2 to 3 um a unit as on the MSB, and a kit delay gate (sg13g2_dlygate4sd1_1) from idle to a third input of the fire gate, so the comparator fires one delay after it has reset. A three-stage d path on the MSB made its step slower (318 ps against 298 ps at ff_hot), so the MSB kept its drivers. A decision that landed after the timeout was then stored while the register loaded (13 ps of ready margin at tt in the sequencer bench), so the capture footer was also made to open with go. The decisions came right, but the 80 added devices made a sine_low run at tt take 58 CPU-minutes, past what the sign-off allows.
2. The same loop with the old single-inverter drivers upsized (8 and 10.4 um NMOS for weight 32, scaled down by half a weight), one added inverter per weight and side that drives the vss switch from the pair gate, and the 3 um a unit vref switches. This adds 16 devices.
3. Attempt 2's drivers and delay gate on the extracted comparator, with the footer no longer opened by go and the register load of a timed-out conversion held off instead: the timeout still stops the loop at once, but the conversion ends one kit delay gate later (sg13g2_dlygate4sd1_1 between timeout and the state gate), so a decision in flight at the timeout is stored before the register loads.

## Results

cdac_settle now also moves weight 32 the other way 4 ns after the MSB step, and prints w32_settle_diff_ps (hand runs through `signoff sim`):

| w32_settle_diff_ps | ff_hot | tt | ss_cold |
|---|---|---|---|
| drivers of commit 636eec7 | 492 | | 695 |
| attempt 1 | 311 | | 498 |
| attempt 2 | 332 | 423 | 514 |

sequencer_timing with the delay gate and the gated footer (attempt 1's loop, which attempt 2 shares):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| cycle_ps, commit 636eec7 | 729 | 1089 | 1090 | 562 |
| cycle_ps, with the delay | 900 | 1364 | 1355 | 679 |
| ready_margin_ps, with the delay | 182 | 254 | 265 | 149 |

Attempt 3, on the extracted comparator (`signoff sim` of a private configuration, 2026-12-20):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| cycle_ps, commit 569ed6e with the extracted comparator | 827 | 1248 | 1230 | 633 |
| cycle_ps, attempt 3 | 1022 | 1554 | 1528 | 768 |
| track_ns, commit 569ed6e with the extracted comparator | 2.61 | 1.95 | 1.85 | 2.94 |
| track_ns, attempt 3 | 2.51 | 1.80 | 1.71 | 2.87 |
| ready_margin_ps in sequencer_timing, attempt 3 | 169 | 50 | 265 | 149 |
| convert 125 MS/s, code_error_lsb, attempt 3 | 5 | | | 3 |
| convert 125 MS/s, ready_margin_ps, attempt 3 | 145 | | | 22 |

Every conversion of attempt 3 was forced, at ff_hot too, because the extracted comparator (57 fF on each integration node) and the delay gate before each fire make the cycle 1022 ps at tt. The held-off load also takes up to 0.15 ns of tracking at ss_hot, and the ready margin fell to 50 ps at ss_cold and 22 ps at ff_hot, so a stored decision can still reach a code output late. Attempt 3 is not in the netlists.

Converter runs of attempts 1 and 2 (hand runs through `signoff sim`, schematic comparator without wire loads):

| Run | Commit 636eec7 (CI) | Attempt 1 | Attempt 2 |
|---|---|---|---|
| convert 125 MS/s, tt | 2 LSB | 3 LSB | 3 LSB |
| convert 125 MS/s, ff_hot | 16 LSB | 2 LSB | 2 LSB |
| convert 125 MS/s, ss_cold and ss_hot | 12 and 19 LSB | 15 and 15 LSB | |
| convert 62.5 MS/s, tt and ff_hot | 1 and 16 LSB | 1 and 1 LSB | |
| sine_low tt, sndr_db | 28.7 dB | 37.3 dB | no figure |
| sine_low tt, CPU minutes | 47 in CI, 34 to 40 by hand | 58 | about 44 |

The probe of attempt 1's tt record shows every stored decision right and the plates settled at each fire. The longer cycle forces one more bit at every corner, so convert at tt reads 3 LSB, and at the ss corners only four decisions fit (codes are multiples of 8). Attempt 1's sine_low record at tt printed a ready margin of -168 ps, so a code output can still move after ready when a capture that started before the timeout completes during the register load.

## Status

None of the three attempts is in the netlists. Attempt 2's sine_low run at tt took about 44 CPU-minutes, against 34 to 40 minutes for the same run of commit 636eec7 by hand and 47 to 53 minutes in CI. Its record also gave no figure, because code bit 2 was still at 0.83 V when ready rose at 385.6 ns, the same late capture as in attempt 1. Attempt 3 shows that a delay before each fire costs more decisions than it saves once the comparator carries its drawn wiring, so the wrong decisions at ff_hot and the forced codes at tt and ss come back to the comparator's decision time and the loop (comparator-decision-time.md, sequencer-loop-speed.md). They stand in signoff/pending with sndr_low, sndr_high and convert. The netlists of the attempts were hand-run copies and are not kept.
