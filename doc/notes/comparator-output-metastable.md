# Both outputs high at metastability

## What failed

With plain output inverters (0.6/0.9 um) the DC operating point of a balanced comparator with clkc high had both outp and outn near vdd at every corner.

## Cause

A metastable StrongARM latch settles with both latch nodes at the switching point of its own inverters, 0.51 V (ss) to 0.66 V (ff_hot) with the present latch. A balanced output inverter switches above that level, so both outputs rise while the latch hangs, and the sequencer would see a decision on both sides.

## Fix

Each output inverter has an NMOS to PMOS strength ratio about 1.9 times that of the latch inverter (2.3/0.2 um against 1.6/0.13 um, with a 1.5/0.2 um and 2/0.13 um latch), which puts its switching point below the metastable level at every corner. With lp and ln tied together and clkc high, both outputs stay at or below 0.093 V at every corner (DC operating point in a hand deck), and a latch node has to fall clearly before its output rises. The note on the output stage gives the sizes that were tried.
