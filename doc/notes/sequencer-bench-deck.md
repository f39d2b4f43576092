# Sequencer timing bench too slow and fragile

## Failure

The first run of the reworked benches/sequencer_timing.sp at tt was stopped by signoff after 10 minutes, still at the initial solution. The deck asked for `tran 5p`, which also caps the internal time step at 5 ps over 112 ns of simulated time, and set `reltol=1e-4`. A 6 ns piece took 29 s that way.

The next runs printed no figures at all. Three slips caused this:

- The timeout net lives inside the sequencer, so `v(timeout)` must be `v(xseq.timeout)`.
- In the ngspice control language `<` and `>` inside `let` are read as output redirects. Comparisons must be written `lt` and `gt`.
- `$&tc$conv` does not expand to the value of `tc1`, `tc2` and so on, so the per-conversion measures ran with a time delay of 1 to 4 s and found nothing.

With the present comparator (about 350 ps at tt and 490 ps at ss_hot for 20 mV) the first two conversions are forced by the timeout. Measures that needed the eighth decision, or a code bit that toggles between the two conversions, then failed, and every figure that rested on them was rejected.

## Fix

The deck now uses `tran 20p` and the default tolerances, so one corner takes about three and a half minutes for both speeds. The cycle and loop figures are taken from the MSB and the next three decisions of two conversions, which finish at every corner. The settling time of the code outputs is taken from the waveform (the last time any bit is more than 0.1 vdd from the level it holds 1 ns after ready), so a bit that does not toggle is no longer a failed measure. eighth_ns and timeout_quiet_v are printed only when both conversions store bit 0 before their timeout, and the deck says so otherwise. The bit-0 time is then read from the waveform, so a forced conversion leaves no failed measure behind.
