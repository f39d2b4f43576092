# Integration nodes stay near 36 fF

## What failed

The budget puts at most 20 fF on each integration node (dp, dn), counted with the trim and load capacitors, junctions and the wire load. No node below about 34 fF gave a trim that meets both rows of the specification (span at least 24 mV at every corner, no step above 2 mV).

The figures below are the mean step from a hand deck that bisects the trip points of codes 0 and 63 at the corner's model libraries, with the node capacitance from an AC probe at mid-integration. The mean step times 31.5 is close to the span that the trim bench prints.

| Trim unit | Load bank | Node (fF) | Step ss_cold (mV) | Step ff_hot (mV) | Ratio |
|---|---|---|---|---|---|
| 0.15/0.13 um | none | 22.5 | 0.52 | 1.32 | 2.53 |
| 0.15/0.2 um | none | 26.7 | 1.07 | 2.51 | 2.35 |
| 0.15/0.3 um | none | 33.3 | 1.69 | 3.17 | 1.88 |
| 0.15/0.2 um | 36 fingers, 2 fF wire | 36.5 | 0.82 | 1.81 | 2.21 |

The trim bench confirmed the first two rows: with 0.15/0.13 um units the span was 16.5 mV at ss_cold, and with 0.15/0.2 um units the largest step was 2.49 mV at ff_hot.

## Cause

The step is set by the ratio of one unit's switched capacitance to the whole node, times I/gm of the input pair. At ss_cold the pair is already in weak inversion, so I/gm cannot fall further, and a span of 26 mV needs a step of 0.83 mV. With the smallest unit that keeps its channel inverted at ss_cold (0.15/0.2 um), that step needs about 36 fF on the node. A 0.15/0.13 um unit is smaller but loses much of its capacitance at ss_cold, where its Vth of about 0.52 V is close to the node voltage at the end of integration. Its spread of 2.5 over the corners then leaves no node size that meets both rows. A longer unit narrows the spread but needs an even larger node for the same step.

Scaling the trim and the load bank down together keeps the step only while the unit can shrink, and the 0.15 um minimum width stops that.

## Status

The comparator keeps 0.15/0.2 um units with a 34-finger bank and 2 fF of wire. comparator_delay measures 36.4 fF at ss_cold, 35.9 fF at ss_hot, 37.3 fF at tt and 38.1 fF at ff_hot on the larger node. The 20 fF budget is not met. A smaller node would need a trim element that switches less capacitance than a 0.15/0.2 um MOS unit without losing it at ss_cold, or a trim whose step does not scale with I/gm. Either changes the trim technique and would need its own review.
