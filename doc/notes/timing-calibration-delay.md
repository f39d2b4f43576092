# Short too slow for a calibration delay

## Failure

The plan closed the short in each calibration conversion after the sampling switch had opened, and held the first comparison for a calibration delay of about 2 ns so the short could settle the sampled difference. The short needs about 5.3 ns at ss_cold to pull 0.8 V to 0.2 mV on the 2 pF plates (frontend-short-settling.md). A longer delay does not fit either, because the MSB in calibration had to be stored within 2.5 ns.

| Resistor length | msb_cal_ns tt | msb_cal_ns ss_hot | msb_cal_ns ss_cold |
|---|---|---|---|
| 10 um (first cut, about 25 kohm) | 3.44 | 4.81 | not run |
| 4.5 um | 2.38 | 3.52 | not run |
| 3.5 um (present) | 2.20 | 3.33 | 3.76 |

All figures come from benches/sequencer_timing.sp with the per-conversion short.

## Fix

The short now stays closed for the whole calibration once one conversion has sampled the input's common mode, and the sampling switches stay open meanwhile (sequencer-design.md, Calibration). A calibration conversion stops at its MSB, so the DAC's MSB step leaves the plates with most of a period to settle before the next vote. The plates settle over periods, not within a calibration delay, so the RC delay of the first cut was removed and the 2.5 ns entry no longer limits the votes.

## First attempt at the fix

The first version set primed on the first register load after power-down. The register also loads once as clk first falls after pd is released, before any tracking, so the plates were never sampled. They stayed at the power-down clamp level (0 V), the comparator could not decide, every vote read 1 and the trim ran to its end (convert at tt, 125 MS/s: 16 LSB). The tracking phase is now remembered first, and the load after it sets primed.

## Second failure

With the hold in place and the RC delay still in the loop, the convert bench at ss_cold and ss_hot (125 MS/s) showed calibration conversions ended by the timeout before their MSB was stored. Near the end of the search the comparator sees almost no input and decides slowly, and the delay took 1.6 ns more. A timed-out MSB reads as 1, so the votes leaned one way, and the last vote ended so late that cal fell 0.5 ns before the next sampling edge. The first code after calibration then read 128 (95 LSB off) and the rest lay 3 to 19 LSB low. The RC delay was removed, and ready now waits one more conversion after cal_done (sequencer-design.md, Calibration).
