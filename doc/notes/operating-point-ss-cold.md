# Operating point at ss_cold

The converter benches start from an operating point with pd high. At ss_cold that point did not converge in several decks, and the rows they carry had no value.

## Failure

| Deck | What was seen |
|---|---|
| sequencer_timing | CI run of commit 49a86ab: no operating point for the 125 MS/s transient at ss_cold, so timeout, timeout_early and tracking had no value there. The CI run of commit d539da6, with the same netlists, had converged. In a hand run of the same circuit the 62.5 MS/s transient failed instead, after the 125 MS/s one had converged. |
| sine_low, sine_high | No operating point at ss_cold in the CI runs of commits d539da6 and 49a86ab. |
| convert | No operating point at ss_cold and 125 MS/s in the CI run of commit d539da6 (since then the deck shunts every node by 10 Gohm). |

In every failing run ngspice tried Newton, gmin stepping and source stepping, and then its transient fallback, which steps 100 ns at a time by default and stopped with "timestep too small".

## Cause

Two things made the point fragile when cold.

- The code register was closed in power-down. Its ten latches (eight code bits and two calibration flags) were each free to settle either way, and with subthreshold currents only, the solver wandered between their states. Which transient failed changed with the node order of the extracted comparator and with the speed pin.
- In the sine decks the offset search runs as an XSPICE digital model behind analog bridges. A hand run of the sine_low operating point at ss_cold (the deck cut to a 2 ns transient) converged with the search replaced by fixed sources, and failed with the search in place even when its inputs were held at fixed levels.

## Fix

- The register is open in power-down. The load gate is an a21oi that also takes pd, so the register follows the bit cells, which are reset, and none of its latches holds a state of its own (netlists/timing.spice).
- Every converter deck (convert, sine_low, sine_high, sequencer_timing, end_sweep, dac_race) sets `optran 1 1 1 10p 10n 0` before its transient. The usual three methods still run first, and only when all three fail does ngspice find the point by a 10 ns transient from rest in 10 ps steps. Where the point converges it is never used, so the records at the other corners do not change. The sequencer_timing and end_sweep runs at tt of 2026-12-21 converged by gmin stepping and never started the fallback.

With the fallback, a hand run of the sine_low operating point at ss_cold converged, and `signoff sim signoff/dogwood.toml sequencer_timing --corner ss_cold` (2026-12-21, register still closed in power-down) gave the timeout at 5.779 ns and 5.705 ns and tracking of 1.881 ns, the figures of the CI run of commit d539da6.
