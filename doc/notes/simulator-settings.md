# Simulator settings for the converter benches

## What was run

Every XSPICE device (the search's d_cosim and its bridges) makes ngspice cut the truncation-error tolerance to 1 for the whole circuit. `set xtrtol=7` in the sign-off configuration's init keeps the usual tolerance. On the first cut, one sine_low run at tt took 46 CPU-minutes without it, 19 with it and trap, and 27 with it and gear, at 36.5, 37.3 and 37.1 dB.

The comparison was repeated on the reworked converter (the netlists before the last timing change of this revision), with gear, at tt and ss_cold, each run on one thread through `signoff sim` while up to fifteen other simulations shared the eight cores.

| Setting | Corner | SNDR | Power | CPU time | Wall time |
|---|---|---|---|---|---|
| xtrtol=7, gear | ss_cold | 17.93 dB | 0.839 mW | about 34 min | 49 min |
| xtrtol=7, gear | tt | no figure (a code output still moving 50 ps after a ready) | | about 40 min | 59 min |
| no xtrtol, gear | tt | not finished, stopped at the 60-minute limit | | more than 43 min | 60 min |
| no xtrtol, gear | ss_cold | not finished, stopped at the 60-minute limit | | more than 43 min | 60 min |

## Result

The runs without xtrtol did not finish within the benches' 60 minutes, so the SNDR agreement within 0.3 dB at tt and ss_cold could not be shown on the reworked converter. xtrtol=7 with gear is kept, because without it a sine run does not fit its time limit, and the comparison stands open in signoff/pending (xtrtol_agreement). trap and KLU were not tried on the reworked converter.

A sine run with xtrtol now costs 34 to 40 CPU-minutes, above the plan's 30 CPU-minutes a run. The reworked converter forces every conversion at tt and ss, and the forced conversions, the calibration hold and the larger comparator make a run longer than the first cut's 19 minutes with the same setting.

## Settings on the converter with the drawn comparator

The comparison was taken up again with trap, KLU and a larger largest step (the fourth argument of .tran, 200 ps, where the deck's 50 ps step had set it).

A piece of 70 periods of sine_low at tt (netlists of commit 569ed6e, schematic comparator) was run by plain ngspice with each setting, five at once beside other simulations. CPU time is from /usr/bin/time.

| Setting | CPU time | Time points | Codes against gear (23 conversions) |
|---|---|---|---|
| gear | 767 s | 19298 | |
| gear, KLU | 720 s | 19280 | the same |
| gear, largest step 200 ps | 722 s | 15739 | the same |
| trap | 556 s | 14817 | one code 2 lower |
| trap, KLU | 528 s | 14823 | one code 2 lower |

Whole sine_low runs followed on the extracted comparator through `signoff sim` on 2026-12-20, with up to ten simulations on the eight cores, so the wall times below are upper bounds of the CPU time. None of these records gave a figure from sine_post, because a code bit was still between the rails 50 ps after a ready. To compare them, the codes were also read 100 ps after each ready rising edge with a threshold at half the supply, and their SNDR taken with model/spectrum.py. That reading is a one-off comparison and not a product measurement.

| Setting | Corner | sine_post | SNDR from the late reading | Codes that differ from gear (of 128) | Wall time |
|---|---|---|---|---|---|
| gear | tt | bit 1 undecided at 1345.65 ns | 29.11 dB | | 46.5 min |
| trap, KLU | tt | 29.86 dB | 29.86 dB | 10 | 29.5 min |
| gear, KLU, largest step 200 ps | tt | bit 0 undecided at 1169.65 ns | 29.11 dB | 2 | 38 min |
| gear | ss_cold | bit 2 undecided at 650.45 ns | 24.20 dB | | 34.8 min |
| trap, KLU | ss_cold | bit 3 undecided at 1066.43 ns | 24.26 dB | 4 | 23.9 min |
| gear, KLU, largest step 200 ps | ss_cold | bit 2 undecided at 442.46 ns | 21.82 dB | 12 | 30 min |

trap with KLU missed the 0.3 dB agreement at tt (0.75 dB) and gear with KLU and the larger step missed it at ss_cold (2.4 dB), so neither is kept and the sine benches stay on gear. Every conversion of these records is forced, and the codes that differ are those where a decision lands within picoseconds of the timeout, so any change of the integration moves them. The comparison cannot separate the simulator's error from that sensitivity until the converter stops forcing its codes.

convert was compared the same way. trap with KLU gave the same codes as gear at tt (both speeds) and at ss_cold (125 MS/s) in 22 to 33 % less time, but its ready_margin_ps differed by up to 43 ps (203 against 160 ps at ss_cold), so convert also stays on gear.
