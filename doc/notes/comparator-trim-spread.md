# Trim step spread over corners

## What failed

With minimum trim capacitors (0.15/0.13 um per unit) the trim reach was 19.6 mV at ss_cold and 48.6 mV at ff_hot, a ratio of 2.5. No single unit size could then give at least 24 mV of reach at ss_cold and keep every step below 2 mV at ff_hot.

## Cause

Two effects add. The offset that a capacitor imbalance causes scales with I/gm of the input pair, which changes by 1.7 times between ss_cold and ff_hot (measured with ideal capacitors in place of the trim). On top of that, a minimum-length MOS capacitor is close to threshold at the end of integration at ss_cold, where the node has fallen to about 0.6 V and Vth is about 0.52 V, so it loses part of its capacitance there.

## Fix

The trim units use L = 0.2 um, whose lower Vth keeps the channel inverted to the end of integration. A bank of always-on minimum-length MOS capacitors (42 fingers) on each integration node sets the step. Its higher Vth makes it lose more capacitance at ss_cold than the trim units do, which raises the step there. The ratio is now about 2.2. A longer trim unit or a larger bank lowers it further, but each costs decision time.
