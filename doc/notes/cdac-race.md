# DAC race after the large steps

## What failed

The convert staircase had nine levels, and none of them put a residue of about 8 LSB before the bit-5 decision on the side that a late weight-32 step turns, so convert_tt printed at most 2 LSB while the race cost up to 9 LSB. A private staircase deck (the sequencer, both DAC halves, the short, the bootstraps and the extracted comparator at trim code 32, with no search) was run by hand at tt and 125 MS/s with 22 levels chosen for small residues after the three large steps. It read the centre of code 40 as 31, of code 20 as 15 and of code 236 as 241. Code 40 is 00101000 and 31 is 00011111, so bit 5 was decided 0 and every lower bit then went to 1.

## Cause

The loop fires the next comparison 147 to 235 ps after a capture (the bit line crossing vdd/2). At that fire the top-plate difference still had 110 to 133 mV of its 200 mV weight-32 step to go, and up to 90 mV 100 ps later. In the step deck described under Results, the weight-32 and weight-16 steps settled to 1/4 LSB 602 and 558 ps after the bit line crossing. Three things made the weight-32 and weight-16 steps slow:

- Each vmid switch was a series pair of 4.5 um a unit at L = 0.2 um, gated by dn and un. The single inverters that drove dn and un saw about 0.5 pF each by the gate areas, and in cdac_settle dn5 and un5 crossed half the supply only 177 and 132 ps after the driver input.
- The vss switch closed straight from the bit line while the pair opened one inverter later, so both conducted and vmid fell by 55 mV at tt.
- The vref switch was 2 um a unit, and with 0.8 V of gate drive it settled the bottom plate with a time constant near 90 ps.

The convert staircase now holds the centres of codes 40 and 216 as its last two levels.

## Fix

Weights 64, 32 and 16 now open their vmid path through one switch of half the series pair's width, gated by a NOR of d and u. The NOR opens the switch one gate after either bit line rises. The vss switch closes two inverters after d, so the step no longer conducts from vmid to vss. The vref switches of weights 32 and 16 are 3 um a unit, as on the MSB, and their inverters are sized for the lighter gate load that is left. The single switch charges half the gate of the pair and puts half the junction on the bottom plate, so the faster step also costs less energy. Weights 8 to 1 keep their pairs. The NOR's gates double the load on the bit lines of bit 7, so sequencer_timing and end_sweep now load bits 7, 6 and 5 with 51, 27 and 14 fF instead of 25, 23 and 12 fF, and the MSB is stored about 20 ps later at tt (0.831 ns).

## Results

cdac_settle (from the driver input edge, `signoff sim` of signoff/dogwood.toml on 2026-12-22, before from the netlists of commit f6452f7):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| msb_settle_diff_ps, before | 355 | 422 | 439 | 298 |
| msb_settle_diff_ps, after | 311 | 424 | 404 | 240 |
| w32_settle_diff_ps, before | 591 | 695 | 691 | 492 |
| w32_settle_diff_ps, after | 289 | 443 | 407 | 202 |

cdac_settle drives d6 and u6 from a kit buf_1, which now also drives the NOR's gates, so its MSB figure at ss_cold does not move. A hand-run step deck that drives the three steps from bit-cell inverters gave, from the bit line crossing vdd/2 to 1/4 LSB of the plate difference, 382, 602 and 558 ps before and 296, 201 and 213 ps after at tt (MSB, weight 32, weight 16), and 225, 137 and 160 ps after at ff_hot. The vdd energy of the three steps and their reset fell from 3.16 to 2.81 pJ at tt. In the private staircase deck at tt and 125 MS/s, the mean vdd power over 22 conversions fell from 1.309 to 1.279 mW and the vref power from 0.120 to 0.083 mW, and the CPU time of the run did not change (830 and 818 s side by side). The same deck with 24 periods of the full-scale sine instead of the staircase cost 642 s before and 774 s after, so the new drivers make a sine run about a fifth slower, for a reason not yet found (doc/notes/ci-time.md).

The private staircase deck read every one of its 22 levels within 1 LSB after the change at tt (125 and 62.5 MS/s), at ff_hot (125 MS/s) and at ss_cold (62.5 MS/s). The plate difference 100 ps after each fire was within 3.7 mV of its settled value at tt, against up to 90 mV before.

## Attempts not kept

1. Wider drivers and vref switches on the old series pairs (hand runs of benches/dac_race.sp on 2026-12-21, netlists of commit e1be2e7). They left the margin at -10 ps at tt and -34 ps at ff_hot, added about 0.7 pF of switched gate to each DAC half, and raised the residue after the weight-32 step at ss from about 8 to about 30 mV for a cause that was not found.
2. A kit delay gate before every fire (doc/notes/cdac-step-settling.md). With the extracted comparator it forced every conversion, at ff_hot too.
3. The hold below, on top of the fix that is now in the netlists.

### Hold after the large steps

A hold in the loop delayed each comparison from the MSB capture until bit 4 was stored, by a delayed copy of idle in the fire gate (about 20 added devices). With a hold of about 215 ps and then about 110 ps at tt, every comparison after a large step fired after its step had settled, but bit 1, which is stored 5.84 to 6.02 ns after the sampling edge at tt, then missed the timeout (5.95 to 6.03 ns in the same deck). Every conversion was forced at bit 1 and the staircase read up to 2 LSB off instead of 1 LSB, so the hold is not in the netlists.

## Status

The comparisons after the weight-32 and weight-16 steps fire at about the time their steps settle at tt (fire 146 to 217 ps after the capture, settle 201 and 213 ps), and the comparison after the MSB step fires about 100 ps before the MSB step has settled to 1/4 LSB, because the MSB step ends on the recovery of vref through its 5 ohm source. The strict order, every large step settled before the next comparison starts to integrate, is therefore not met, and it stands in signoff/pending (``dac_race``) with these figures. At the ss corners the staircase at 125 MS/s reads code 40 as 28 and code 216 as 196 to 200 (`signoff sim` runs of 2026-12-22), where the loop and the comparator leave six decisions before the timeout and the loop fires the comparison after the weight-32 or weight-16 step before that step has settled.

benches/dac_race.sp, the hand bench with hold runs, was written for the gate-delay timeout of commit e1be2e7 and was not rerun, because its first measured conversion comes before the period timer has woken.
