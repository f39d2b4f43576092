# Comparator loop too slow for eight decisions at 125 MS/s

## Failure

With the real comparator and DAC, the loop took 730 to 980 ps a bit at tt (hand runs of the whole converter, trim at 32, constant input), against about 600 ps needed for eight decisions before the timeout. A decision on a residue of 1 to 3 mV took up to 430 ps inside the comparator. Each stage of the loop (idle detection, firing gate, clkc driver, comparator reset, delay line) costs 40 to 80 ps.

## Attempts

- Removing the two-inverter delay line cut the cycle to 725 ps, but only the MSB was stored: the arm window between the comparator reset and the next clkc became too short to set the next cell. The delay line was put back.
- Wider idle, firing and clkc gates gave no gain (the cycle grew by 10 to 40 ps), because their own input load slowed the comparator outputs and the hold gate.
- A twice-stronger comparator output inverter cut about 60 ps a bit.

## Status

The first cut's figures above come from hand runs of the whole converter. The loop was rebuilt with three gates each way between the comparator outputs and clkc, and the next cell is now armed from the capture of the cell above, with no delay line. With the comparator of this commit, benches/sequencer_timing.sp gives the loop-gate times listed in sequencer-loop-gates.md, still above the 400 ps allowed at ss_hot. Undecided bits are no longer read as 1 (see sequencer-design.md, forced codes).
