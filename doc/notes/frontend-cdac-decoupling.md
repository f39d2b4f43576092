# DAC decoupling made the MSB step slower

## What failed

With skewed MSB drivers, raising the vmid decoupling from 2 pF to 15 pF per side removed the vmid dip, but the MSB step at tt only went from 660 ps to 557 ps. Halving the vref decoupling of the first cut changed the step by less than 10 %.

## Cause

Both references are fed through a resistor in the bench (5 ohm and 50 ohm). A large cap behind the resistor lowers the dip but stretches its recovery, and 50 ohm x 19 pF is about 1 ns. The vmid node was then still moving from the sampling edge 1 ns earlier when the MSB step began.

## Fix

The decoupling is 2 pF on vref and 2 pF on vmid in each DAC. The charge that the MSB vmid pair injects when it opens is returned by two 14 fF caps from vmid to dp6 and ub6. Without them the step takes 462 ps at tt.
