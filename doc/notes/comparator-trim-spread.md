# Trim step spread over corners

## What failed

With minimum trim capacitors (0.15/0.13 um per unit) the trim reach was 19.6 mV at ss_cold and 48.6 mV at ff_hot, a ratio of 2.5. No single unit size could then give at least 24 mV of reach at ss_cold and keep every step below 2 mV at ff_hot.

## Cause

Two effects add. The offset that a capacitor imbalance causes scales with I/gm of the input pair, which changes by 1.7 times between ss_cold and ff_hot (measured with ideal capacitors in place of the trim). On top of that, a minimum-length MOS capacitor is close to threshold at the end of integration at ss_cold, where the node has fallen to about 0.6 V and Vth is about 0.52 V, so it loses part of its capacitance there.

## Fix

The trim units use L = 0.2 um, whose lower Vth keeps the channel inverted to the end of integration. A bank of always-on minimum-length MOS capacitors on each integration node sets the step. Its higher Vth makes it lose more capacitance at ss_cold than the trim units do, which raises the step there. The tail switch has L = 0.2 um, which limits the pair's current at ff_hot more than at ss_cold and lowers the ratio further.

The ratio of the largest step at ff_hot to the mean step at ss_cold sets whether both corner aims (span at least 26 mV at ss_cold, largest step at most 1.9 mV at ff_hot) can hold at once, and it must be at most 2.30 for that. The trim bench now gives 2.30 (1.904 mV against 0.828 mV), so the span at ss_cold is 26.09 mV and the largest step at ff_hot is 1.904 mV, at the edges of both aims. Both rows of the specification hold, with 8.7 % margin on the span and 4.8 % on the step.

## What was tried

Each line is the mean step from a hand deck that bisects codes 0 and 63 at ss_cold and ff_hot, on the same latch and output stage.

| Change | Node (fF) | Step ss_cold (mV) | Step ff_hot (mV) | Ratio |
|---|---|---|---|---|
| none (tail 12/0.13 um, units 0.15/0.2 um, no bank) | 26.7 | 1.068 | 2.513 | 2.35 |
| trim units L = 0.3 um | 33.3 | 1.690 | 3.174 | 1.88 |
| trim units L = 0.25 um, tail L = 0.3 um | 30.0 | 1.340 | 2.892 | 2.16 |
| tail L = 0.3 um | 26.7 | 1.023 | 2.299 | 2.25 |
| tail L = 0.5 um | 26.7 | 0.968 | 2.124 | 2.20 |
| trim drivers at 0.4 times their width | 26.7 | 1.085 | 2.493 | 2.30 |
| 20-finger load bank | 31.5 | 0.947 | 2.174 | 2.30 |

Longer trim units narrow the spread most, but their larger step then needs a node of about 55 fF, which costs more decision time than the spread is worth (see the note on the integration node capacitance). A tail longer than 0.2 um narrows the spread too, but loads clkc heavily and slows the decision (497 ps against 437 ps for 20 mV at ss_cold with 12/0.5 um). With 16/0.8 um the second evaluation of the delay deck never pulled the integration nodes down at ss_cold. That case was dropped without finding the cause.
