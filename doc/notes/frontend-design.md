# Sampling front end

The front end of each channel contains one bootstrapped sampling switch per side (`bootstrap`), one binary capacitor DAC per side (`cdac`) and the calibration short between the two top plates (`short`). The short cell also contains the power-down clamps for both top plates. Every cell is a hand-written subcircuit in `netlists/`.

## Ports

| Cell | Ports, in order | Transistors |
|---|---|---|
| bootstrap | vin top trk pd vdd vss | 16 |
| short | topp topn sh pd vmid vdd vss | 13 |
| cdac | top d6 d5 d4 d3 d2 d1 d0 u6 u5 u4 u3 u2 u1 u0 vref vmid vdd vss | 62 |

## Operation

While trk is high the boost capacitor (about 490 fF) sits between the input and the switch gate, so the gate follows the input at about 0.9 vdd above it. When trk falls, a cascoded pull-down discharges the gate, and the cascode keeps each device below about 1.1 V while the gate is near 2.2 V. In hold the capacitor recharges to vdd. When pd is high the recharge path is opened, and the boost node, the bottom plate, the gate, the recharge node and xg are all held at vss.

The track inverter falls slowly (0.6/0.2 um pull-down), so the bottom plate of the boost capacitor stays at vss while the gate charges. The gate is fully up about 0.8 ns after trk rises at ss_cold. The sampling switch is 24 um wide, for tracking (see Tracking below), which puts the range below 0.998 (see Gain).

The short uses the same structure, but its boost capacitor is lifted from vss to vmid instead of to a top plate. Its gate therefore ends near vmid + 0.9 vdd (about 1.6 V at ff_hot) whatever the sampled difference.

In the DAC each weight k has its own bottom plate. It goes to vss when d_k is high, to vref when u_k is high, and to vmid through two series NMOS gated by NOT d_k and NOT u_k when both are low. The 127 unit capacitors (cap_cmim, 3.2 um square, about 16 fF) sit on an 8 x 16 grid in the order given in the netlist, with one empty site and no dummy. Half of the channel's vref decoupling (2 pF) and vmid decoupling (2 pF) is inside each DAC.

The vmid pairs of weights 32 to 1 (4.5 um per unit) and their drivers were scaled by 1.5 for a 4 um unit that was tried and dropped, and were kept at that size for the 3.2 um unit. These plates sit at vmid during the MSB step and are kicked by it, so their recovery sets the tail of the step. The weight-64 switches were not scaled: scaling them as well gained 14 ps at ss_hot and cost about 66 uW at tt. The MSB pair stays at 120 um, because it matters during tracking alone.

The MSB drivers are skewed toward the edge that starts a step (d6 or u6 rising). The pair gate falls before the vss switch turns on, so vmid is never shorted to vss. Two 14 fF caps from vmid to dp6 and ub6 return the charge that the MSB pair injects into vmid when it opens.

Larger decoupling does not help behind the bench sources. A 5 ohm or 50 ohm source with a large cap turns the dip into a slow tail, so you should not add decoupling to this cell to fix settling.

## Gain

The weights sum to 127 units and the array has no dummy, so the range is 1.6 V x 128 Cu / (127 Cu + Cp), where Cp is every top-plate capacitance that the DAC does not drive. The range must lie within 0.998 to 1.003 of 1.6 V, which is Cp between 0.62 and 1.26 units at every corner. The unit moves by 10 % with the cap corner while most of Cp is MOS capacitance that does not, so Cp is largest in units at bcs (ff_hot) and smallest at wcs (the ss corners).

Cp per block at the bcs corner for the dropped 4 um trial with a 16 um switch, from the probes of `dac_gain` at ff_hot (each plate stepped from 0.6 V to 0.65 V with the switches open). The kept 24 um switch puts 13.8 fF on the plate instead of 9.1 fF, and `dac_gain` gives 2.07 units at ff_hot and 1.77 at ss_cold, a range of 0.9917 and 0.9940 (frontend-top-plate-range.md).

| Part | Cp (fF) |
|---|---|
| Bootstrap switch, 16 um | 9.1 |
| Short and clamps | 4.9 |
| Comparator input, clock low, trim code 32 | 8.5 |
| Wiring estimate (2 fF at typical) | 1.8 |
| Sum at 0.6 V | 24.4 |
| From the plate move (cp_units x Cu) | 25.1 |
| Unit Cu | 22.2 |

The plate move swings the top plates over 0.2 to 1.0 V, where the junctions and the comparator input are larger than at 0.6 V, so it gives about 1 fF more than the sum of the probes. With the 4 um unit the range row's 1.26 units were 28 fF at bcs, about 2.8 fF above the trial's Cp.

## Tracking

The tracking time constant is (50 ohm + Ron + Rv) x C, where Ron is the largest switch resistance over 0.2 to 1.0 V (bootstrap_ron), Rv the resistance of the vmid paths seen from the top plate and C the array with Cp. Rv and C come from a hand-run AC probe of one DAC at 50 MHz, which is not a project bench. The table is for the dropped 4 um trial with a 16 um switch. With the kept 3.2 um unit and 24 um switch, `dac_gain` gives track_tau_ps of 376 at ss_cold and 296 at ff_hot, and 291 to 345 ps at the crossed corners.

| Corner | Ron (ohm) | Rv (ohm) | C (pF) | tau (ps) | track_tau_ps (dac_gain) |
|---|---|---|---|---|---|
| tt | 68.1 | 10.4 | 3.15 | 405 | 455 |
| ss_cold | 103.5 | 21.5 | 3.46 | 605 | 566 |
| ss_hot | 111.4 | 21.8 | 3.46 | 634 | 575 |
| ff_hot | 59.6 | 8.2 | 2.85 | 336 | 368 |

The bench figure is lower than the arithmetic at the ss corners because Ron is lower over most of the swing than at 1.0 V, and higher at tt and ff_hot because the gate takes a few hundred ps to rise.

## Power

For the dropped 4 um trial, a hand-run transient of both DAC sides and both bootstraps at tt, repeating one code at 125 MS/s, drew 605 uW from vdd, vref and vmid together, against 525 uW with the 3.2 um unit. The vref share rose from 128 uW to 176 uW. The deck is not part of the project, and the converter's power row is the check.

## Results of the dropped 4 um trial

The tables below belong to the 4 um unit with a 16 um switch, which was dropped for its slow tracking (frontend-top-plate-range.md). The kept 3.2 um unit with the 24 um switch was run at ss_cold and ff_hot through dac_gain, and at the crossed corners (crossed-corners.md). Its figures at the four corners come from the sign-off run. Each figure comes from the schematic, run through `signoff sim` at the corner named, one bench at a time. The comparator is the netlist in the tree at the time of the run, which was being reworked, and its input moved between 7.8 and 8.6 fF across these runs. The whole converter was not run with these blocks.

| Bench | Figure | tt | ss_cold | ss_hot | ff_hot | Target |
|---|---|---|---|---|---|---|
| dac_gain | range_fraction | 0.99980 | 1.00026 | 1.00035 | 0.99899 | 0.998 to 1.003 |
| dac_gain | cp_units | 1.025 | 0.967 | 0.956 | 1.130 | 0.62 to 1.26 |
| dac_gain | track_window_ps | 1792 | 1791 | 1790 | 1797 | |
| dac_gain | track_error_mv | 30.6 | 66.4 | 69.9 | 12.1 | |
| dac_gain | track_tau_ps | 455 | 566 | 575 | 368 | |
| bootstrap_ron | ron_max_ohm (at 1.0 V) | 68.1 | 103.5 | 111.4 | 59.6 | |
| cdac_settle | msb_settle_ps | 1285 | 1139 | 1268 | 1429 | 250 at ss_hot |
| cdac_settle | msb_settle_diff_ps | 390 | 455 | 477 | 324 | |
| short_settle | short_settle_ps | 3304 | 7273 | 6673 | 2175 | about 2000 at ss_cold |
| stress | peak_v | 1.510 | 1.541 | 1.478 | 1.557 | 1.65 at ff_hot |
| stress | peak_gate_bulk_v | 2.044 | 1.955 | 1.940 | 2.117 | |
| bootstrap_powerdown | pd_top_p_v | 0.00005 | 0.0005 | 0.0064 | 0.0003 | 0.05 |
| bootstrap_powerdown | pd_vdd_ua | 0.001 | 0.0001 | 0.0005 | 0.031 | |

`track_error_mv` is the error of the sampled difference after the tracking window (`track_window_ps`, between the 50 % points of trk), when the plates start at the opposite full-scale extreme (a 1.6 V step through 50 ohm), and `track_tau_ps` is 1.8 ns / ln(1.6 V / error). It contains the charge injected when the switch opens, which is about 15 mV at the ss corners. The side that rises to 1.0 V settles slowest, because body effect leaves the switch the least overdrive there.

`msb_settle_ps` is the slower side, to 0.8 mV. `msb_settle_diff_ps` is the difference of the two top plates, to 1.6 mV. The two differ because the vmid node recovers slowly through its 50 ohm source, and that error is common to both plates.

The stress bench prints the gate-bulk voltage of the sampling switch and of its input device apart from `peak_v`. The gate of these two devices is boosted only while the channel is inverted, so the oxide then sees the gate-source or gate-drain voltage. You should treat `peak_gate_bulk_v` as information and not compare it with the 1.65 V limit.

In power-down every node of the bootstrap and the short sits within 0.1 mV of vss after 380 ns at every corner, and the top plates within 7 mV (bootstrap_powerdown). The front end draws 0.03 uA from vdd and 0.002 uA from vmid at ff_hot, the kit buffers apart.

## Crossed corners of the dropped 4 um trial

The corners of the crossed configuration, with dac_gain added in a private copy of it:

| Corner | range_fraction | cp_units | track_error_mv | ron_max_ohm | msb_settle_diff_ps | short_settle_ps |
|---|---|---|---|---|---|---|
| ss_cold_high | 1.0005 | 0.938 | 26.1 | 55.2 | 488 | 2853 |
| ff_hot_low | 0.99894 | 1.136 | 38.6 | 86.1 | 342 | 3844 |
| ss_cold_bcs | 0.99880 | 1.154 | 42.2 | 106.5 | 435 | 6800 |
| ss_hot_bcs | 0.99890 | 1.141 | 44.6 | 111.7 | 454 | 6091 |
| ff_hot_wcs | 1.0004 | 0.945 | 24.9 | 57.1 | 345 | 2500 |

## Known gaps

- The MSB step takes 1.27 ns per side at ss_hot against 250 ps, and the difference of the plates 477 ps. See the vmid settling note.
- The short settles in 7.3 ns at ss_cold against the calibration delay of about 2 ns. See the short settling note.
- Tracking is slower than in the first cut (61 mV against 28 mV of error at ss_cold in the same 1.85 ns window), because the array grew by 1.56 times and the switch shrank. A behavioural estimate says that this error is mostly linear, and sine_high at the ss corners is the check.
- The steps of weights 32 to 1 with their scaled drivers were not simulated on their own.
- The DAC has 62 transistors against a budget of 60.
