# Sequencer design

The sequencer converts one sample per rising edge of clk. It holds five leaf cells: `timing`, `loop`, `bitcell` (8 placed), `arm` (7 placed) and `register`, which also holds `regbit` and `regform`. The netlists are netlists/timing.spice, loop.spice, bitcell.spice, arm.spice and register.spice, and netlists/sequencer.spice places them.

## Conversion

The rising edge of clk opens the sampling switches through one gate (trk is a NOR2 of clk and the end state) and sets the conversion latch, if the previous tracking phase has set the permission latch. go rises two gates after clk, and the loop fires the comparator.

The loop fires clkc whenever both comparator outputs are low and go is high (NOR2 of outp and outn, NAND2 with go, clkc inverter). A decision on either output drops clkc three gates later, and the comparator reset drops the output again, which fires the next comparison. The DAC moves as soon as the bit cell captures, so the DAC settles while the comparator resets.

Each bit cell is a pair of precharged capture nodes (xp, xn) with a weak latch on each side and an output inverter that drives the DAC input (bp, bn). A cell captures the first decision that arrives while its arm is set and the loop's phase signal (a buffered copy of clkc) is high. The footer transistor that all capture stacks share is off while the comparator resets. A cell's arm sets during that reset, once bp or bn of the cell above is high, so a cell never sees the decision that armed it. The MSB cell is armed for the whole conversion. A stored cell blocks its other side, so later decisions of the other sign leave it alone.

The conversion ends when bit 0 is stored (xp0 or xn0 falls) or the timeout fires. Once the conversion has ended and clk is low, the end state opens the register for the delay of a kit delay gate (sg13g2_dlygate4sd2_1), then closes it. trk rises as the register closes, and the bit cells reset while trk is high. Their outputs reach the register about three gates after it has closed. strobe and ready rise one gate after the register closes and fall three gates after the next rising clk edge.

## Timeout and forced codes

The timeout chain (sg13g2_dlygate4sd3_1 and sg13g2_dlygate4sd2_1) starts at the falling edge of clk, so the half period sets most of the timeout and only the chain spreads over the corners. At 62.5 MS/s the falling edge is 4 ns later, and speed low passes the chain through two more delay gates (sg13g2_dlygate4sd3_1), which the 62.5 MS/s tracking window has room for. With speed high the chain output reaches the timeout gate through one o21ai gate, as fast as the inverter it replaced, because a later timeout at 125 MS/s would take the ss_hot tracking window below 1.8 ns. The timeout fires only while a conversion runs, stops the loop at once and ends the conversion.

The register forms each bit from its own cell and the cell above, so a forced code needs no extra state.

| State of cell k | code bit k |
|---|---|
| stored p (bp high) | 1 |
| stored n (bn high) | 0 |
| pending (cell above stored, cell k not) | 1 |
| below the pending cell | 0 |

The code is offset binary. outp high means the P top plate is above the N top plate, the cell drives bp high, the P side of the DAC moves its bottom plates down, and the code bit is 1. code7 is 1 for a positive differential input.

## Calibration

The plates stay shorted for the whole calibration instead of once per conversion. After power-down the first tracking phase is remembered, and the register load that ends the conversion after it sets primed. From then on, while cal is high, the sampling switches stay open and sh stays high, so the short settles the plates over whole periods and each vote sees equal plates. trk and sh each wait for the other to fall, so they never overlap. A calibration conversion stops once the MSB is stored, because only the MSB is a vote, and the DAC's MSB step then has most of the period to settle through the short before the next comparison. The first comparison needs no calibration delay, so the RC delay of the first cut was removed. When cal falls after the last vote, sh falls and tracking starts.

The register carries cal_done with the code. A latch samples cal_done while the plates track, while they are held and in power-down, so it holds the level at the sampling edge, and the register copies it with the code. The flag then passes through one more conversion before it enables ready, because the last vote can be slow at ss (a comparator near balance) and leave the next conversion little tracking time. ready therefore first rises in the second conversion whose sampling edge saw cal_done high, about 8 ns later than the plan's wake-up count.

## Power-down

With pd high the permission latch, the conversion latch and the end state are held low, trk and sh are low, and the bit cells and arms are held in reset. clk still reaches the first gate of each path, whose output pd holds, so nothing behind it moves. The register keeps its last code.

## Ports and probe nets

The port list of `sequencer` is unchanged. You can probe these nets from a converter bench as v(xdut.xsequence.NAME).

| Net | Meaning |
|---|---|
| xp0, xn0 | bit-0 capture nodes, precharged high, one falls when the eighth decision is stored |
| timeout | rises when the timeout fires in a conversion that is still running, low otherwise |

## Results

The figures come from benches/sequencer_timing.sp, which runs the sequencer with the real comparator (netlists/comparator.spice at trim code 32) in its loop. A bench fixture forms the residue of an ideal MCS DAC from bp and bn, limits it to 20 mV with its sign kept, and feeds it through 100 ohm and 1 pF per side. Five conversions run at 125 MS/s (codes 178 and 77, a conversion held undecided from bit 3, one held from the MSB, and a calibration conversion with a 1 mV residue and cal_done low at its sampling edge). The same five then run at 62.5 MS/s. Where the comparator must stay undecided, the fixture clamps its outputs low, because the real comparator cannot be held metastable on purpose.

| Figure | Meaning | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| msb_ns | MSB stored after clk | ≤ 0.6 | 0.73 | 1.11 | 1.10 | 0.55 |
| cycle_ps | decision to decision, 20 mV | ≤ 675 | 740 | 1101 | 1106 | 570 |
| compare_ps | comparator clkc to output | ≤ 275 (comparator) | 354 | 498 | 496 | 292 |
| loop_ps | cycle less comparator | ≤ 400 at ss_hot | 390 | 607 | 617 | 283 |
| eighth_ns | eighth decision stored | ≤ 5.6 | not reached | not reached | not reached | 4.36 |
| timeout_ns | timeout at 125 MS/s | ≤ 5.9 | 4.77 | 5.08 | 5.17 | 4.61 |
| timeout_slow_ns | timeout at 62.5 MS/s | ≤ 11.6 | 8.79 | 9.12 | 9.20 | 8.61 |
| track_ns | tracking at 125 MS/s | ≥ 1.8 | 2.76 | 2.18 | 2.09 | 3.05 |
| track_slow_ns | tracking at 62.5 MS/s | ≥ 4 | 6.57 | 5.89 | 5.81 | 6.92 |
| open_ps | trk falling after clk | ≤ 150 | 60 | 93 | 94 | 45 |
| end_ns | latest of trk, strobe and ready after clk | ≤ 6.2 | 5.40 | 6.06 | 6.15 | 5.06 |
| ready_margin_ps | ready after the last code output settled | ≥ 100 | 173 | 245 | 260 | 133 |
| strobe_margin_ps | strobe after the last code output settled | > 0 | 140 | 193 | 207 | 112 |
| forced_code_ok | forced codes 168 and 128 read | 1 | 1 | 1 | 1 | 1 |
| codes_slow_ok | codes 178, 77 and 128 at 62.5 MS/s | 1 | 1 | 1 | 1 | 1 |
| msb_cal_ns | MSB stored in calibration, 1 mV | ≤ 2.5 | 2.20 | 3.76 | 3.33 | 1.47 |
| ready_cal_v | ready in the calibration conversion (V) | low | 0.02 | 0.02 | 0.02 | 0.02 |
| break_ps | least gap between trk and sh edges | > 0 | 221 | 350 | 355 | 156 |
| timeout_quiet_v | timeout net in conversions that finish (V) | low | forced | forced | forced | 0.03 |

With the present comparator the first two conversions are forced by the timeout at tt, ss_cold and ss_hot, so the deck prints no eighth_ns there, and the timeout net rises in them, as it should. At tt the first conversion reads 179 (bit 0 pending and forced to 1) and the second 77. At ff_hot both finish and read 178 and 77.

The same bench ran once at each crossed corner of benches/crossed.toml.

| Figure | ss_cold_high | ff_hot_low | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| msb_ns | 0.83 | 0.70 | 1.10 | 1.09 | 0.56 |
| cycle_ps | 840 | 719 | 1092 | 1097 | 575 |
| compare_ps | 465 | 322 | 492 | 489 | 294 |
| loop_ps | 379 | 402 | 604 | 613 | 285 |
| eighth_ns | not reached | not reached | not reached | not reached | 4.39 |
| timeout_ns | 4.71 | 4.81 | 5.08 | 5.17 | 4.61 |
| timeout_slow_ns | 8.72 | 8.83 | 9.12 | 9.20 | 8.62 |
| track_ns | 2.83 | 2.72 | 2.19 | 2.09 | 3.05 |
| track_slow_ns | 6.65 | 6.52 | 5.90 | 5.81 | 6.91 |
| open_ps | 59 | 61 | 92 | 92 | 45 |
| end_ns | 5.31 | 5.45 | 6.06 | 6.15 | 5.06 |
| ready_margin_ps | 166 | 181 | 261 | 263 | 128 |
| strobe_margin_ps | 134 | 150 | 209 | 210 | 106 |
| forced_code_ok | 1 | 1 | 1 | 1 | 1 |
| codes_slow_ok | 1 | 1 | 1 | 1 | 1 |
| msb_cal_ns | 2.68 | 1.87 | 3.05 | 2.82 | 1.89 |
| ready_cal_v | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 |
| break_ps | 216 | 216 | 351 | 356 | 155 |

## Open problems

- The loop gates take 617 ps at ss_hot against 400 ps (see sequencer-loop-gates.md). With the comparator's 496 ps, a cycle is 1.1 ns, so a conversion at the slow corners stores about four decisions before the timeout.
- The MSB is stored 1.1 ns after clk at the slow corners, against 0.6 ns. About 0.5 ns of it is the comparator, and the rest is four gates to clkc and the capture.
- In calibration the MSB is stored 3.3 to 3.8 ns after clk at the slow corners, against 2.5 ns (see timing-calibration-delay.md).
- The timeout fires 4.6 ns after clk at ff_hot and 5.2 ns at ss_hot. It spreads with the two delay gates only, and the end of conversion needs about 1 ns of gates at ss_hot, which sets the latest timeout.
- The nodes inside series stacks (the shared footer node eval, the feet of the cells) are not driven in power-down, like any node between two off devices. Every gate input is driven.
- The standby, convert and sine benches have not been run with this sequencer.
