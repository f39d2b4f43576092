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
