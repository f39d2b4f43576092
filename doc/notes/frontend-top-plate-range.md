# Converter range short of 1.6 V

## What failed

The range row needs 0.998 to 1.003 of 1.6 V at every corner. With a 3.2 um unit (15.9 fF) and a 24 um sampling switch, `dac_gain` gives 0.9940 at ss_cold and 0.9917 at ff_hot, with a top-plate parasitic Cp of 1.77 and 2.07 units.

## Cause

The array has no dummy, so Cp takes the place of the 128th unit and must lie between 0.62 and 1.26 units. The top plate carries about 30 fF that the DAC does not drive: the switch 13.8 fF, the comparator input 8.1 to 8.6 fF, the short 5.0 fF, wiring 1.5 fF, and about 1 fF more over the full plate swing than at 0.6 V.

## Attempts

| Attempt | Unit, switch | Range at ff_hot | Range at ss_cold | Tracking error, 1.6 V step in 1.8 ns at ss_cold |
|---|---|---|---|---|
| First cut (sine_low, CI run of commit 76c635a) | 3.2 um, 24 um | 0.9958 | no figure | not measured |
| Larger unit, smaller switch (`dac_gain`) | 4 um, 16 um | 0.99899 | 1.00026 | 66.4 mV |
| Narrower switch (`dac_gain`) | 3.2 um, 20 um | 0.99293 | 0.99508 | 15.0 mV |
| Kept (`dac_gain`) | 3.2 um, 24 um | 0.99170 | 0.99402 | 13.4 mV |

The 4 um unit meets the range at every corner (0.99980 at tt, 1.00035 at ss_hot as well), but it raises the tracking time constant at ss_cold from 376 ps to 566 ps. The DC staircase of the convert bench steps by up to 1.19 V between conversions at 125 MS/s, so 66 mV for 1.6 V means about 8 LSB of error with a 1.8 ns window, against the 2 LSB of the convert rows. A wider switch on the larger unit does not track faster, because the 50 ohm source and the vmid paths see the whole array while only Ron falls.

## Status

The 3.2 um unit and the 24 um switch are kept, because the convert and sndr rows of the specification need the faster tracking, and a range of 0.992 costs a full-scale sine about 2 dB of its 49.9 dB quantization limit. The range row stays in signoff/pending with its figures. Cp can fall only if the comparator's input or the short shrinks; the short already settles too slowly for the plan's calibration delay (see frontend-short-settling.md).
