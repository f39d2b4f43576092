# Trip search read the outputs in reset

## What failed

The reworked comparator_delay bench bisects the trip point of the second decision, so each search run has to last into the second evaluation. Its first version read the outputs at the last time point, 4.4 ns, after clkc had fallen at 3.9 ns. Both outputs were then low, the search converged on a meaningless -3.02 mV in both directions, and the timed 1 mV decision went the wrong way at ss_cold.

## Fix

Each search run stops at 3.85 ns and reads outp and outn at 3.8 ns, while clkc is still high. The trip points at ss_cold are now 0.41 mV for both directions with the first cut's netlist, half a trim step above zero as code 32 should be.
