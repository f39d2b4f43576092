# Bootstrap gate rises too slowly at ss_cold

## What failed

After the switch was cut to 16 um, the boost capacitor was cut in proportion to 340 fF. In `dac_gain` at ss_cold the sampled difference was then 281 mV short of a full-scale input after the 1.8 ns window, against 28 mV for the first cut.

## Cause

The gate needs about 0.8 ns after trk rises to reach vin + 0.9 vdd at ss_cold. The track inverter's weak pull-down (0.3/0.3 um) lets trkb fall in about 0.4 ns, the gate pull-down holds the gate until then, and the bottom plate of the boost capacitor dips to -0.16 V while the gate takes its charge. With 340 fF the boost also fell short, so the switch rising to 1.0 V had little overdrive left when it finally turned on.

## Fix

The boost capacitor is back at 490 fF, the track inverter pull-down is 0.6/0.2 um and the input device is 2 um. The error at ss_cold is 61 mV in a 1.85 ns window, as in the runs below, and 66 mV in the 1.79 ns window that the bench now gives. `peak_v` in the stress bench is 1.557 V at ff_hot.

Three other versions were run at ss_cold, each against the same 1.6 V step:

| Change from the fix | track_error_mv |
|---|---|
| Pull-down 1/0.13 um, xn 2 um, boost PMOS 4 um | 73.8 |
| xn 2 um, boost PMOS 4 um | 68.0 |
| Pull-down 1/0.13 um, xn 2 um, boost PMOS 4 um, boost capacitor 670 fF | 73.4 |

Past this point the turn-on is not the limit. The rising side ends with about 114 ohm across the switch, 50 ohm in the source and 22 ohm in the vmid paths, on 3.46 pF.

## Later

The switch went back to 24 um with the 3.2 um unit, and the boost capacitor is about 490 fF again, about nine times the gate load (frontend-top-plate-range.md).
