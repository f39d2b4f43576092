# Comparator remembers its last decision

## What failed

In the decision-time bench, a decision for an input 1 mV above the trip point came out wrong when the previous decision had gone the other way. The reset phase lasted 0.3 ns. At ss_hot a 1 mV input failed in both directions.

## Cause

The losing latch node ends the evaluation at vss, and it recharges together with its integration node (about 45 fF) through the latch NMOS. After 0.3 ns the two latch nodes still differed by 27 mV at tt, which is worth several mV at the input.

## Fix

PMOS equalizers now short the two latch nodes and the two integration nodes while clkc is low, and the reset devices are larger (1.5 um on the latch nodes, 4 um on the integration nodes). After a 0.3 ns reset the latch nodes differ by 0.1 mV at tt, and the bench decides correctly at tt, ss_cold and ss_hot. The comparator needs clkc low for about 0.25 ns at the ss corners.
