# Short too slow for the calibration delay

## What failed

The short must pull a 0.8 V sampled difference to 0.2 mV within the calibration delay (about 2 ns) at ss_cold, with at most 5 fF on each plate. With the 4 um unit, `short_settle` at ss_cold gives 7.27 ns with the 7.5 um switch and 6.89 ns with 8 um. The first cut took 5.3 ns on the smaller array.

## Cause

The boost capacitor lifts the gate to vmid + 0.9 vdd, which is 1.38 V at ss_cold, and the gate is up 0.3 ns after sh rises. The tail of the settling runs with both plates near 0.6 V, where the switch has 0.78 V of gate drive and a raised threshold from its 0.6 V source. It is then about 480 ohm on the 1.73 pF of the two plates in series, and 0.8 V to 0.2 mV takes 8.3 time constants. 2 ns would need about 140 ohm, a switch 3.4 times wider, and about 17 fF on each plate.

A higher lift does not fit the stress limit. The gate already reaches 1.60 V at ff_hot, and the gate-to-vss pairs of the switch and of the cascode pull-down may not exceed 1.65 V, so a lift to vref (about 2.0 V at ff_hot) was ruled out without a run.

## Status

Not met. The 8 um switch put 5.3 fF on each plate at ff_hot, so it was cut to 7.5 um (4.95 fF). Closing the short in 2 ns needs a change outside this cell, either a calibration delay of about 7.5 ns at ss_cold or a short that stays closed across the calibration conversions, so that each one starts from equal plates.

## Later

The 4 um unit was dropped, and the short now works on the 3.2 um array (about 2 pF a side), where `short_settle` gives 1.65 to 4.5 ns at the crossed corners (crossed-corners.md). The sequencer now keeps the short closed across the calibration conversions (timing-calibration-delay.md), so the short has whole periods to settle and no calibration delay is needed.
