# SNDR lost to forced decisions at typical

## Failure

The CI run of commit 76c635a gave 36.5 dB for sine_low at tt against the 43 dB row. A sine fit to its 128 codes leaves 1.35 LSB rms. The largest residues are codes that end in 11 where the input sat lower (code 3 for an input at code 0, 31 for 34, 27 for 30, 11 for 14): the last two decisions had not been made when the timeout fired, and the register reads an undecided bit as 1. The convert bench at the same corner met 2 LSB because its nine levels happened to finish in time.

## Cause

The comparator loop takes 730 to 980 ps a decision at tt (see sequencer-loop-speed.md), so conversions whose later residues are small, and therefore slow to decide, run past the timeout. At ss_cold and ss_hot the register outputs were still moving 50 ps after ready rose, and the sine records there could not be read at all.

## Next

The loop must lose stages between a stored decision and the next clkc, and ready must wait for the register at the slow corners. Reading undecided bits as one then zeros would halve the error of a forced code, but does not replace a conversion that finishes.
