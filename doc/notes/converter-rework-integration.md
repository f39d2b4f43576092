# Reworked blocks in the whole converter

## What failed

The reworked comparator, sequencer and front end were placed in the converter and run through the convert bench at 125 MS/s (hand runs with `signoff sim`, no mismatch). Only the typical corner converts within 2 LSB.

| Corner | code_error_lsb | forced_fraction | What the record shows |
|---|---|---|---|
| tt | 2 | 1 | every conversion forced with bit 1 pending, each code within 2 LSB |
| ss_cold | no figure | | code bit 2 still between the rails 50 ps after a ready |
| ss_hot | 95 | 1 | the first code after calibration reads 128, the others lie 3 to 19 LSB low |
| ff_hot | 16 | 0 | every conversion ends on its own, one level (code 175) reads 159, bit 5 decided wrong |

In the CI run of commit 636eec7, with the staircase moved one period later to meet the first ready, convert gave 2, 12, 19 and 16 LSB at 125 MS/s (tt, ss_cold, ss_hot, ff_hot), and 1, 1, 1 and 16 LSB at 62.5 MS/s, where eight decisions fit at every corner. Every record gave a figure, with at least 106 ps of ready margin.

## Causes

- The comparator decides 20 mV in about 500 ps at the ss corners against 275 ps, and the loop gates take about 600 ps against 400 ps, so a cycle takes about 1.1 ns. With the timeout at 5.1 to 5.2 ns only four decisions fit at ss, and six at tt (comparator-decision-time.md, sequencer-loop-gates.md).
- A forced code lies in the middle of the interval still open, so with bit 3 pending at ss it can be 8 LSB off. The larger errors at ss_hot and the wrong bit-5 decision at ff_hot, where the residue was about 97 mV, were not explained in this session. In the CI run of commit 636eec7 sine_low gave 27.6 dB at ff_hot with no forced conversion (the eighth decision by 4.45 ns) and 28.7 dB at tt, so wrong decisions cost more than the forcing. The loop of the first cut had a DAC settling delay, and the reworked loop fires the comparator as soon as it has reset, about 280 ps after a decision at ff_hot, while the DAC's MSB step needs 312 ps to settle at ff_hot (cdac_settle). A comparison before the DAC has settled is the first thing to check, then a race between a bit cell's arm and the decision that armed it. A probe of the ff_hot record later confirmed the first: the comparator fired about 110 ps after the bit line rose, while the weight-32 step needed about 400 ps (cdac-step-settling.md, with two attempts at a fix).
- The first run of the reworked timing never sampled the plates in calibration, so every vote read 1 and the trim ran to its end (16 LSB at tt). The priming now waits for a tracking phase (timing-calibration-delay.md).

## Status

convert_tt holds at both speeds (2 LSB at 125 MS/s and 1 LSB at 62.5 MS/s at tt). The other corners stand in signoff/pending with their figures until the comparator and the loop meet their budgets.
