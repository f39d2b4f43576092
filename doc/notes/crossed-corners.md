# Crossed corners

The locked corners pair slow devices with low supply and fast devices with high supply, and move the passives with the devices. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, outside the sign-off. They are the corners of benches/crossed.toml, and `make crossed` runs them all again.

| Corner | MOS | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -20 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -20 C | bcs |
| ss_hot_bcs | ss | 1.08 V | 85 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs |

## Comparator

From comparator_delay and trim, run by `signoff sim -j 2 benches/crossed.toml comparator_delay trim` on 2026-12-20 on the drawn and extracted comparator with its wide-finger trim (0.27 um unit). The comparator holds no resistor or capacitor of the kit, so its trim figures at ss_cold_bcs and ff_hot_wcs equal those at ss_cold and ff_hot.

| Corner | 1 mV (ps) | 20 mV (ps) | tau (ps) | node (fF) | input (fF) | power (uW) | span (mV) | step_max (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high | 742 | 590 | 55 | 56.5 | 10.98 | 343 | 31.78 | 1.09 |
| ff_hot_low | 519 | 379 | 53 | 57.6 | 11.34 | 268 | 51.49 | 1.82 |
| ss_cold_bcs | 920 | 622 | 134 | 56.0 | 11.07 | 221 | 26.58 | 0.98 |
| ss_hot_bcs | 865 | 598 | 103 | 55.5 | 11.07 | 230 | 36.27 | 1.38 |
| ff_hot_wcs | 443 | 347 | 36 | 58.0 | 11.24 | 403 | 56.71 | 1.90 |

The trim rows hold at every crossing (span at least 24 mV, no step above 2 mV). The decision time, the node and the input capacitance miss their budgets at the crossings as they do at the locked corners (comparator-decision-time.md, comparator-layout.md).

The first table of this note, on the schematic comparator before it was drawn, gave spans of 26.4 to 57.3 mV and steps of 0.90 to 1.86 mV at the same crossings.

## Sequencer

From sequencer_timing, run by `signoff sim -j 5 benches/crossed.toml sequencer_timing` on 2026-12-20 with the extracted comparator in its loop and strobe one delay gate after the register's delayed end (timing-ready-forced-ff.md).

| Figure | ss_cold_high | ff_hot_low | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| msb_ns | 0.96 | 0.76 | 1.23 | 1.20 | 0.62 |
| cycle_ps | 983 | 781 | 1242 | 1225 | 635 |
| loop_ps | 397 | 402 | 617 | 621 | 285 |
| timeout_ns | 4.76 | 4.87 | 5.15 | 5.24 | 4.65 |
| track_ns | 2.69 | 2.57 | 1.96 | 1.86 | 2.94 |
| end_ns | 5.39 | 5.53 | 6.18 | 6.28 | 5.13 |
| ready_margin_ps | 198 | 11 | 280 | 311 | 150 |
| forced codes right | yes | yes | yes | yes | yes |

The loop misses its 400 ps budget at the ss crossings, as at ss_hot. Every crossing keeps at least 1.8 ns of tracking. ff_hot_low keeps only 11 ps of ready margin, against at least 100 ps: fast devices at low supply with the slower extracted comparator put a decision just before the timeout ends the conversion, and its code output settles as ready rises. With the schematic comparator the same crossing kept 181 ps.

## Sequencer with the period-referenced timer

From sequencer_timing, run by `signoff sim -j 2 benches/crossed.toml sequencer_timing --samples 0` on 2026-12-21 with the timer, the arbiter and the completion detector of this change, while the CI run named in the README used the other cores. timeout_ns and timeout_early_ns are the later and earlier grant of the two timing capacitors.

| Figure | ss_cold_high | ff_hot_low | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| msb_ns | 0.96 | no figure | 1.23 | 1.20 | 0.61 |
| cycle_ps | 995 | no figure | 1267 | 1246 | 644 |
| timeout_ns | 5.51 | no figure | 5.71 | 5.77 | 5.70 |
| timeout_early_ns | 5.47 | no figure | 5.63 | 5.68 | 5.68 |
| track_ns | 2.29 | no figure | 1.95 | 1.89 | 2.14 |
| end_ns | 6.59 | no figure | 7.46 | 7.53 | 6.51 |
| ready_margin_ps | 644 | no figure | 1103 | 1110 | 483 |
| forced codes right | yes | no figure | yes | yes | yes |

Tracking holds at least 1.8 ns at every crossing that gave a figure, and the ready margin is far above 100 ps. The timeout misses its window at ss_cold_high, where the earlier capacitor's grant comes at 5.47 ns, because the higher supply speeds the arbiter path that the timer's ratio was set against at ss_hot. ff_hot_low did not finish within the bench's 10 minutes on the loaded machine, and at ss_cold_bcs the 62.5 MS/s part of the bench did not find an operating point after its reset, so those rows of the table are open. Both stand in signoff/pending (``crossed_timeout``).

## Front end

From bootstrap_ron, cdac_settle, short_settle and dac_gain on the front end as it stands (3.2 um unit, 24 um switch). The range_fraction, cp_units and track_error_mv columns are from a rerun of dac_gain on 2026-12-20 with the extracted comparator, whose input puts 10.4 to 11.0 fF on each top plate; the other columns are from the first run on the schematic comparator.

| Corner | ron_max_ohm | msb_settle_diff_ps | short_settle_ps | range_fraction | cp_units | track_error_mv (1.6 V step, 1.8 ns) |
|---|---|---|---|---|---|---|
| ss_cold_high | 36.7 | 438 | 1892 | 0.9931 | 1.89 | 3.3 |
| ff_hot_low | 58.1 | 312 | 2539 | 0.9901 | 2.28 | 4.6 |
| ss_cold_bcs | 72.0 | 408 | 4496 | 0.9898 | 2.32 | 8.7 |
| ss_hot_bcs | 74.4 | 424 | 4028 | 0.9900 | 2.30 | 8.7 |
| ff_hot_wcs | 37.9 | 313 | 1650 | 0.9931 | 1.89 | 3.6 |

The range misses 0.998 at every crossing, as at the locked corners (frontend-top-plate-range.md). The short settles within a period everywhere, which the calibration now relies on.

## What failed

With the schematic comparator nothing stopped working at a crossing. With the extracted comparator, the ready margin at ff_hot_low falls to 11 ps (sequencer_timing), below the 100 ps of the ready_margin row. It stands in signoff/pending (crossed_ready_margin) until the register load holds off a decision in flight (cdac-step-settling.md, attempt 3). Every other miss above is also a miss at a locked corner and stands in signoff/pending there.
