# First tracking phase after power-down at ss_hot

## What failed

The clean-clone CI run of commit c163ede refused the sine_low record at ss_hot, because it held only 127 of its 128 conversions. Its first ready came at 107.6 ns, against 67.7 ns at tt and 91.5 ns at ss_cold in the same run. The sine benches release pd at 22 ns, raise cal_done at 46 ns and stop after 140 periods, so at ss_hot the last conversion of the record falls outside the run.

## Cause

A 12-period copy of the sine_high deck at ss_hot (the same start as sine_low, the netlists of commit c163ede), with the switch's boost nodes, the top plates, the comparator outputs and the timer's asleep saved, was run by hand on 2026-12-23:

| Time | What happens |
|---|---|
| 22 ns | pd falls; the boost capacitor of each sampling switch leaves the 0 V of its power-down clamp and charges at about 0.2 V/ns |
| 24.7 ns | the first tracking phase starts with 0.56 V on the boost capacitor |
| 24.7 to 28.4 ns | the switch gate stays at 0 to 0.03 V, the boost node stops at vdd while the bottom plate follows the input to 0.54 V, and both top plates stay at 0 V |
| 29 to 90 ns | the first conversion: both comparator inputs sit at 0 V and the comparator makes no decision |
| 90 ns | the timer's wake block ends (asleep falls 68 ns after release at ss_hot, as the timer is built), its first request ends that conversion |
| 92 ns on | the next tracking phase samples the input, and the conversions run as at tt |

So the first sample after power-down is lost at ss_hot, because the boost capacitor has not charged by the first tracking phase, 2.7 ns after release. Why the boost does not start from a part-charged capacitor was not probed further. The first conversion then waits for the timer, which holds its requests off for its own wake-up by design. At tt the first conversion of the CI record stores its eighth bit 12 ns after release.

## Fix

Not made. The wake row holds at ss_hot (711.8 ns against at most 1000 ns in the CI run of commit c163ede), because the search waits for each strobe. The sine benches raise cal_done three periods after release, earlier than the search could, and their 140 periods leave no room for the lost conversions at ss_hot; a longer run would take sine_high at ff_hot (29.1 CPU-minutes in that CI run) past the plan's 30 CPU-minutes. The rows range and sndr_low stand in signoff/pending with this reason.
