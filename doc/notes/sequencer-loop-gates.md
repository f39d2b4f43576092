# Loop gates slower than 400 ps at ss_hot

## Failure

The reworked loop needs three gates from a comparator decision to the fall of clkc (NOR2 of outp and outn, NAND2 with go, clkc inverter) and the same three back once the comparator has reset. A cycle also holds the comparator's own reset. The plan allows 400 ps at ss_hot for these loop gates, so that a cycle for a 20 mV residue fits in 675 ps. No sizing tried so far meets it.

| Attempt | Sizing | loop_ps tt | loop_ps ss_hot |
|---|---|---|---|
| 1 | NOR2 0.5 um pull-downs, NAND2 1.5 um pull-ups, 6/3 um clkc inverter, arms and footer on the NAND2 output | 528 (hand run) | not run |
| 2 | NOR2 2 um pull-downs, NAND2 3 um pull-ups, 10/5 um clkc inverter, arms and footer on a buffered copy of clkc | 407 (hand run) | 618 to 647 |
| 3 | NOR2 2.5 um, NAND2 5 um, 12/6 um clkc inverter, bit-cell capture devices cut from 1 um to 0.7 um to unload outp | 387 | 611 |

The loop_ps figures of attempts 2 and 3 come from benches/sequencer_timing.sp (attempt 2 partly from hand runs of the same deck).

## Analysis

A hand run of attempt 2 at ss_hot split one 625 ps loop as follows.

| Step | ps |
|---|---|
| outp at 0.6 V to the NOR2 output falling | 116 |
| NOR2 to NAND2 output rising | 110 |
| NAND2 to clkc falling | 54 |
| clkc falling to outp falling (comparator reset) | 124 |
| outp falling to the NOR2 output rising | 99 |
| NOR2 to NAND2 output falling | 56 |
| NAND2 to clkc rising | 66 |

The comparator's outputs are pulled up by a 0.6 um PMOS, which keeps its switching point low in metastability. At ss_hot outp takes 138 ps to rise from 0.25 V to 0.6 V, so the first gate sees a slow edge and its delay is counted as loop time. The comparator reset alone is a third of the budget. Gate delays grow by about 1.6 times from tt to ss_hot in this loop, where the plan assumed 1.35.

Three further paths were looked at and not taken. A single NOR3 of outp, outn and the stop signal driving clkc would save two gates each way, but its pull-down and three-high pull-up put about 20 um of gate on each comparator output. Firing clkc a fixed delay after its fall, without waiting for the outputs, is a delay line and would fire into an unreset latch at the slow corners. Buffering outp and outn for the bit cells would unload the comparator, but it delays the capture and with it the DAC step, which must settle before the next comparison.

## Status

The loop meets neither 400 ps at ss_hot nor the cycle of 675 ps. A faster comparator output edge and reset would shorten the first and fourth steps directly. The loop gates can then be resized for the new output load.
