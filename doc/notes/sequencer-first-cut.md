# Sequencer first cut

This note records the first cut, which the netlists no longer hold. The present design and its figures are in sequencer-design.md.

The group is one subcircuit, `sequencer`, built from five leaf cells: `timing`, `loop`, `bitcell` (8 placed), `arm` (7 placed) and `register` (with `regbit`). A conversion starts when the clock rises inside the set window of `timing`, which pulls trk low within one gate and enables the loop. The loop fires clkc whenever the comparator outputs are both low, the previous decision has been stored and the settling delay has passed. Each bit cell stores the first comparator output that arrives while its arm is set, and its arm is set only while clkc is low and both outputs are low, so a cell never sees the decision that armed it. When bit 0 is stored or the timeout fires, the register loads, strobe rises about 250 ps later, and trk rises and resets the bit cells after strobe.

An undecided bit reads as 1, because the register stores bn and drives code = not bn.

## Results

These figures come from benches/sequencer_timing.sp at speed 1 with the comparator stand-in (about 150 ps decision) and a fixed input of 0.3 of full scale (expected code 166).

| Figure | tt | ss_hot | ff_hot | Limit |
|---|---|---|---|---|
| msb_ns | 0.54 | 0.75 | 0.43 | 0.5 |
| eighth_ns | 4.30 | fails (timeout first) | 3.27 | 5.0 |
| strobe_ns | 4.84 | 7.82 | 3.38 | 5.9 |
| track_ns | 3.07 | 0.34 | 4.56 | 2.0 |
| later_bit_max_ps | 571 | 2742 | 428 | 600 |
| timeout_ns | 4.91 | 7.65 | 3.16 | 5.6 at ss |
| code_out | 166 | 167 | 166 | 166 |

The ss_cold run stopped before the normal conversion figures. The hold test at ff_hot and the speed 0 runs with the present loop have not been run.

## Open problems

- The loop is too slow at the ss corners. Each bit costs about 570 ps at tt and about 820 ps at ss_hot, against 600 ps at both ss corners.
- The timeout spreads from 3.2 ns (ff_hot) to 7.6 ns (ss) because the detector is a small inverter on a slow RC ramp. At ff_hot it fires at the same time as bit 0.
- The group holds 283 transistors against 200. The register (64) and the arm stages (35) are the largest items to cut.
- The unarmed node in `arm` leaks up through its PMOS stack at ff_hot. It has not been measured.

## Failures met on the way

- Clock pulse too short. The first set pulse came from a NOR of the clock and a slow inverter and reached only 0.58 V, so the state latch never set. The latch is now an AOI gate (`sg13g2_a21oi_2`) fed by the clock and a slow inverted copy, which opens a set window of about 250 ps.
- Register window too short. Loading with conv and fin gave a 70 ps window that reached 0.88 V, and the code stayed at 255. The register now loads from fin until strobe rises, and fin is delayed by a slow inverter so strobe rises about 220 ps after the code has settled at tt.
- Loop without a delay line. Removing the two-inverter delay between idle and the firing gate left the arm too little time to set, so only the MSB was stored. The delay line is back.
- Comparator stand-in decided twice. A stand-in that compared the live residue fired both outputs in one evaluation once the DAC moved. The bench now holds the residue while clkc is high.
