# Decision time misses its budget at the ss corners

## What failed

The budget is a decision within 300 ps for a 1 mV input at ss_cold and ss_hot. The comparator takes 848 ps at ss_cold and 802 ps at ss_hot (528 ps at tt, 402 ps at ff_hot), measured by comparator_delay from clkc at the pin to the output at vdd/2.

## Cause

At 1.08 V the StrongARM stacks four devices, and at ss_cold the latch NMOS and PMOS thresholds add up to about 1.0 V. A balanced latch then settles at about 0.49 V on both nodes with both devices near threshold, where the regeneration time constant is about 75 ps (from a small kick at the DC metastable point). Growing the few millivolts that a 1 mV input leaves on the latch to half the supply takes several of these time constants. For scale, a kit inverter with a fan-out of four takes 70 ps at both ss corners, so 300 ps is only about four gate delays.

## What was tried

- Sweeps of the latch widths and lengths (NMOS 1 to 4 um at 0.13 to 0.5 um, PMOS 1 to 8 um at 0.13 to 0.2 um). Longer devices lower the thresholds but add more capacitance than gain, and wider ones load each other. The best metastable time constant at ss_cold stayed above 70 ps.
- A wider input pair: 16 um saves about 100 ps at ss_cold but doubles the input capacitance.
- A three-inverter output and an output pull-up fed from the opposite latch node. Both were slower than one inverter.
- An internal two-stage clock buffer put about 100 ps between clkc and the start of integration at ss_cold. It was removed, so clkc drives the tail and reset devices directly and needs a strong driver (sg13g2_buf_4 in the benches).

## Status

No fix was found within the StrongARM topology at 1.08 V. The sequencer's timing must be checked with the measured decision times, and a topology with fewer stacked devices would need its own design review.
