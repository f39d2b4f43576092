# Both outputs high at metastability

## What failed

With plain output inverters (0.6/0.9 um) the DC operating point of a balanced comparator with clkc high had both outp and outn near vdd at every corner.

## Cause

A metastable StrongARM latch settles with both latch nodes at 0.50 V (ss) to 0.64 V (ff). A balanced inverter switches above that level, so both outputs rise while the latch hangs, and the sequencer would see a decision on both sides.

## Fix

The output inverters use a 1/0.2 um pull-down and a 0.8 um pull-up, which puts their switching point well below the metastable level. At the metastable point both outputs now stay below 0.1 V at every corner, and a latch node has to fall clearly before its output rises. This costs about 50 ps of decision time at ss_cold.
