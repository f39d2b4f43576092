# First tracking phase after power-down

## What failed

The offset search trimmed the comparator on plates that did not carry the input's common mode. The wake_trim bench wakes the whole converter with a mismatch seed and the clock running, from the emptied plates of a long power-down, and measures the comparator's offset at the 0.6 V input common mode with the trim code that the search found. With the netlists of commit 4fb6937, `signoff sim` at ss_hot and 125 MS/s on 2026-12-23 gave these figures:

| Sample, release | Trim code | Plates during the search | Offset at 0.6 V |
|---|---|---|---|
| 1, 2 ns after a rising clk edge | 63 | 0.003 V | 38.01 mV |
| 2, 0.2 ns before a falling clk edge | 32 | 0.361 V | -0.07 mV |

The limit is ±2.3 mV. The convert bench has the same start, but no row reads the trim code it finds, and its mismatch samples run at tt. The sine benches start the channel already trimmed. The same lost sample made the sine_low record at ss_hot of the CI run of commit c163ede hold only 127 of its 128 conversions.

## Cause

Hand runs of the wake deck at ss_hot with the first mismatch sample, with the switch's boost nodes and the timing cell's latches saved, showed two faults.

1. The first tracking phase after a release does not sample at ss_hot. The boost capacitor is clamped to vss in power-down and charges at about 0.2 V/ns once pd falls. When trk rises 2.4 ns after the release it holds about 0.56 V. Its bottom plate is then no longer held and rises towards the input (0.54 V in a 12-period hand run of the sine deck on 2026-12-23), while the recharge path holds its top at vdd, so the capacitor never gains enough to lift the gate. The switch gate stays near 0.05 V, and the top plates stay at the 0 V of the power-down clamps. On 0 V plates the comparator makes no decision, and the first conversion ends only at the timer's first request, 68 ns after the release.
2. The calibration hold took that phase as a sample. primed was set by the first register load after any tracking phase. In the run of the first sample the first conversion ended while clk was high, the hold started with that load, and no further tracking phase came, so every vote saw 0 V plates and read 1. A release late in the low half of clk has the same effect at any corner: in a run with boost capacitors kept charged in power-down and the release 1.0 ns before a rising edge, the first tracking phase lasted 0.56 ns and left the plates at 0.3 V, and the hold began at the end of the conversion after it.

## Attempts

None of these is in the netlists. The wake_offset row stands in signoff/pending.

1. Boost capacitors kept charged in power-down, with the recharge device fed from vdd and the four power-down clamps of the switch removed. Every first tracking phase then sampled (a bootstrap alone at ss_hot: the top plate reached 0.600 V in a tracking phase 2.4 ns after the release, against 0.000 V before). The change removes ten devices ahead of every other block, so every later device of the converter draws a different mismatch, and the first mismatch sample of convert at tt read 3 LSB (code 178 for 175) against the met limit of 2. A release 1.0 ns before a rising edge still gave a first tracking phase of 0.56 ns, which left the plates at 0.3 V, and the hold began after the conversion that followed it.
2. The hold waits for a tracking phase that follows a conversion (a latch set by conv) and has lasted two delay gates (sg13g2_dlygate4sd3_1 twice). The phase was counted 1.3 to 1.4 ns after trk rose in hand runs at ss_hot, after every release tried, and wake_trim met the row at every corner and speed (offsets from -1.73 to 0.76 mV, plates at 0.581 to 0.597 V during the search, `signoff sim` runs of 2026-12-23). convert_mismatch read 2, 2 and 2. But convert at ss_cold and 125 MS/s read still_at_load 4 (0 before, a met row), ready_margin 577 ps and ready_lead 517 ps.
3. The same hold with the conversion seen from perm, which carries no edge of the conversion's timing, in place of conv. convert read still_at_load 3 at ss_cold and 1 at ss_hot, both at 125 MS/s, and ready_margin 214 ps at ss_cold.
4. The same hold fed from sample, which follows trk until the hold begins, in place of trk itself. convert at ss_cold and 125 MS/s read still_at_load 2, and one conversion had no ready in its period (ready_lead -7306 ps).

The still_at_load row at ss_cold holds only because of this fault. The convert bench has the same start as wake_trim. Its deck at ss_cold and 125 MS/s, stopped at 440 ns after cal_done had risen, ended with every trim pin high (code 63) with the netlists in use: the search had voted on emptied plates there too. With the hold of attempt 2 the same run ended at code 32, and the staircase then put decisions at the grant into the window that decision_at_grant leaves open. The wake_offset row can be met without losing still_at_load only once that window is closed.
