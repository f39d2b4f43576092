# Bootstrap bottom plate below vss

## What failed

The first bootstrap used a very weak input device (0.5/0.3 um) from vin to the bottom plate of the boost capacitor, to slow the gate and keep the oxide stress low at the start of tracking. In the stress bench at ff_hot, `peak_v` was 1.73 V, across the track-gated device between the gate-control node and the bottom plate.

## Cause

At the start of tracking the gate charge is drawn from the boost capacitor while its bottom plate is released. With a weak input device nothing holds the bottom plate, so it fell to about -0.4 V.

Gating the bottom-plate pull-down from the gate-control node instead of from trkb did not work. That node follows the bottom plate in track, so the pull-down stayed on and held the bottom plate near 0.65 V instead of at vin.

## Fix

The pull-down is gated by trkb again. The track inverter has a weak pull-down (0.3/0.3 um), so trkb falls slowly and the bottom plate stays at vss while the gate charges. The input device is 1/0.13 um. `peak_v` is 1.558 V at ff_hot.

The input device is now 2/0.13 um and the track inverter pull-down 0.6/0.2 um, so that the gate rises in time at ss_cold (see the turn-on note). `peak_v` is 1.557 V at ff_hot with these sizes.
