# Clock toggling the timing cell in power-down

## Failure

The standby bench at ff_hot keeps the clock running while pd is held, as a sleeping lane of the interleaved converter sees it. The first run drew 11.0 uA against the 10 uA row, 9.35 uA of it from vdd: every rising clock edge drove the set-window inverter, both AOI gates and the timeout NOR inside the timing cell, and pulsed conv_b into its fanout.

## Fix

The clock now enters the timing cell through an AND gate with the inverted pd (kit sg13g2_and2_1 and sg13g2_inv_1), so nothing behind it moves in power-down. The same bench then gave 1.90 uA, of which 0.10 uA is the search logic's Liberty leakage. The gate adds one cell delay between the clock edge and the opening of the sampling switches, the same for every channel.

## Change in the reworked timing cell

The AND gate added a cell delay to the sampling edge, and the sampling switch must now open within 0.15 ns of clk. clk now enters the first gate of each path directly, and a second input of that gate is pd or a net that pd holds (the permission latch, the conversion state, the end state). Those gate outputs stay still in power-down, so only the clock buffer charges the input gates, which is not counted on vdd. The standby bench has not been run with the reworked cell.
