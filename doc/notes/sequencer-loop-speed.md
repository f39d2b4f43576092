# Comparator loop too slow for eight decisions at 125 MS/s

## Failure

With the real comparator and DAC, the loop took 730 to 980 ps a bit at tt (hand runs of the whole converter, trim at 32, constant input), against about 600 ps needed for eight decisions before the timeout. A decision on a residue of 1 to 3 mV took up to 430 ps inside the comparator. Each stage of the loop (idle detection, firing gate, clkc driver, comparator reset, delay line) costs 40 to 80 ps.

## Attempts

- Removing the two-inverter delay line cut the cycle to 725 ps, but only the MSB was stored: the arm window between the comparator reset and the next clkc became too short to set the next cell. The delay line was put back.
- Wider idle, firing and clkc gates gave no gain (the cycle grew by 10 to 40 ps), because their own input load slowed the comparator outputs and the hold gate.
- A twice-stronger comparator output inverter cut about 60 ps a bit.

## Status

With the faster bit-cell reset and DAC drivers, the convert bench met 2 LSB at tt at both speeds in the CI run of commit 76c635a (largest error 1 LSB). The loop itself was not made faster, so at tt the sine records still show codes whose last two decisions were forced by the timeout, and at ss_cold and ss_hot the code error reaches 3 to 127 LSB. An undecided bit reads as 1 in the register. The loop needs fewer stages between a decision and the next clkc, or a comparator that decides faster, before the conversion fits its timing table.
