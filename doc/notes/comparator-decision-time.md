# Decision time misses its budget at the ss corners

## What failed

The budget is a decision within 500 ps for a 1 mV input and within 275 ps for 20 mV at ss_cold and ss_hot, with a regeneration time constant of at most 75 ps. comparator_delay measures from clkc at the pin to the winning output at vdd/2, on the schematic with its wire loads:

| Figure | ss_cold | ss_hot | Budget |
|---|---|---|---|
| decision_1mv_ps | 781 | 736 | 500 |
| decision_20mv_ps | 503 | 496 | 275 |
| regen_tau_ps | 124 | 92 | 75 |

The first cut took 842 ps and 799 ps for 1 mV, with 615 ps for 20 mV and a time constant of 107 ps at ss_cold, on the same bench.

## Cause

A waveform of a 20 mV decision at ss_cold shows where the time goes (hand deck, an earlier sizing with a 16/0.3 um tail and 34 fF integration nodes):

| Event | Time after clkc at vdd/2 |
|---|---|
| clkc reaches 90 % of vdd | 140 ps |
| integration nodes have fallen about 0.55 V and the latch NMOS start to conduct | 180 ps |
| latch node down to 0.3 V | 370 ps |
| output at vdd/2 | 485 ps |

At 1.08 V the StrongARM stacks four devices, and at ss_cold the latch NMOS and PMOS thresholds add up to about 1.0 V, so the latch regenerates with both devices near threshold. The integration nodes must also carry about 36 fF for the trim (see the note on the integration node capacitance), and the output inverter can only be made faster as far as it still masks a metastable latch (see the note on the output stage). For scale, a kit inverter with a fan-out of four takes 70 ps at both ss corners, so 275 ps is about four gate delays for integration, regeneration and the output together.

## What was tried

1. Integration nodes cut to 23 fF (0.15/0.13 um trim units, no load bank, smaller reset devices): 20 mV in about 420 ps at ss_cold in the hand deck, but the trim span fell to 16.5 mV at ss_cold. The nodes went back to about 36 fF.
2. Output stage: stronger single inverters, a three-inverter output and an output PMOS fed from the opposite latch node. The single inverter, sized from the latch's ratio, was kept (2.3/0.2 um and 1.6 um against 2/0.2 um and 0.6 um), which saved about 100 ps at ss_cold.
3. Latch and tail sweeps at ss_cold: latch NMOS 1.5 to 3 um at L = 0.2 and 0.3 um, latch PMOS 2 to 4 um at L = 0.13 and 0.2 um, tail 8 to 20 um at L = 0.13 to 0.5 um, and an input pair at L = 0.5 um. The decision for 20 mV stayed between 420 and 500 ps for every case that kept the output masking and the trim, and a pair at L = 0.5 um raised the input capacitance to 10.5 fF. A wider latch (3/0.2 um and 3 um) lowered the time constant from 124 ps to 98 ps at ss_cold but slowed the 20 mV decision from 484 ps to 514 ps.

The regeneration time constant is the slope of the decision time against the logarithm of the input, taken between 0.1 mV and 1 mV. It is larger than the small-signal time constant at the latch's metastable point, because the latch starts to regenerate while the integration nodes are still falling.

## Status

No fix was found within the StrongARM topology at 1.08 V with the trim on the integration nodes. The sequencer's timing must be checked with the measured decision times, and the timeout will force more bits than the plan assumed at both ss corners.
