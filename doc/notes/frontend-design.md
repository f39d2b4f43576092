# Sampling front end

The front end of each channel contains one bootstrapped sampling switch per side (`bootstrap`), one binary capacitor DAC per side (`cdac`) and the calibration short between the two top plates (`short`). The short cell also contains the power-down clamps for both top plates. Every cell is a hand-written subcircuit in `netlists/`.

## Ports

| Cell | Ports, in order | Transistors |
|---|---|---|
| bootstrap | vin top trk pd vdd vss | 14 |
| short | topp topn sh pd vmid vdd vss | 13 |
| cdac | top d6 d5 d4 d3 d2 d1 d0 u6 u5 u4 u3 u2 u1 u0 vref vmid vdd vss | 62 |

## Operation

While trk is high the boost capacitor (about 490 fF) sits between the input and the switch gate, so the gate follows the input at about 0.9 vdd above it. When trk falls, a cascoded pull-down discharges the gate, and the cascode keeps each device below about 1.1 V while the gate is near 2.2 V. In hold the capacitor recharges to vdd. When pd is high the recharge path is opened and the boost node, the bottom plate and the gate are held at vss.

The input reaches the bottom plate of the boost capacitor through a moderate device, and the track inverter falls slowly. Both choices keep the gate rising no faster than the top plate can follow when it still holds the previous sample at the start of tracking.

The short uses the same structure, but its boost capacitor is lifted from vss to vmid instead of to a top plate. Its gate therefore ends near vmid + 0.9 vdd (about 1.6 V at ff_hot) whatever the sampled difference.

In the DAC each weight k has its own bottom plate. It goes to vss when d_k is high, to vref when u_k is high, and to vmid through two series NMOS gated by NOT d_k and NOT u_k when both are low. The 127 unit capacitors (cap_cmim, 3.2 um square) sit on an 8 x 16 grid in the order given in the netlist, with one empty site and no dummy. Half of the channel's vref decoupling (2 pF) and vmid decoupling (2 pF) is inside each DAC.

The vmid pairs of weights 32 to 1 are 3 um wide per unit. These plates sit at vmid during the MSB step and are kicked by it, so their recovery sets the tail of the step. The MSB pair is only 40 um, because it matters during tracking alone and its gate is the heaviest load on the d6 driver.

The MSB drivers are skewed toward the edge that starts a step (d6 or u6 rising). The reset edges are therefore slow, and the MSB pair can take about 0.4 ns to close again after the bit cell resets. The pair gate falls before the vss switch turns on, so vmid is never shorted to vss. Two 14 fF caps from vmid to dp6 and ub6 return the charge that the MSB pair injects into vmid when it opens.

Larger decoupling does not help behind the bench sources. A 5 ohm or 50 ohm source with a large cap turns the dip into a slow tail, so you should not add decoupling to this cell to fix settling.

## Results

Each figure comes from the schematic, run by hand with the corner's model libraries, one bench at a time. The short_settle figure at ss_cold and the bootstrap_ron figures are from the first cut and were not rerun with the new DAC.

| Bench | Figure | Corner | Value | Target |
|---|---|---|---|---|
| bootstrap_ron | ron_max_ohm | tt | 51.2 | |
| bootstrap_ron | ron_max_ohm | ss_cold | 74.3 (48.4 at 0.2 V, 60.1 at 0.6 V) | 60 |
| cdac_settle | msb_settle_ps | tt | 304 (first cut 577) | |
| cdac_settle | msb_settle_ps | ss_hot | 638 (first cut 983) | 250 |
| cdac_settle | msb_settle_diff_ps | tt | 293 | |
| cdac_settle | msb_settle_diff_ps | ss_hot | 266 | |
| short_settle | short_settle_ps | tt | 2361 | |
| short_settle | short_settle_ps | ss_cold | 5327 | 1800 |
| stress | peak_v | ff_hot | 1.558 | 1.65 |
| stress | peak_gate_bulk_v | ff_hot | 2.023 | |
| bootstrap_powerdown | pd_vsw_v | ff_hot | 0.049 | |
| bootstrap_powerdown | pd_xg_v | ff_hot | 0.006 | |
| bootstrap_powerdown | pd_short_cbot_v | ff_hot | 0.000 | |

`msb_settle_ps` is the slower side, to 0.8 mV. `msb_settle_diff_ps` is the difference of the two top plates, to 1.6 mV, and is given for information. The two differ because the vmid node recovers slowly through its 50 ohm source, and that error is common to both plates.

The stress bench prints the gate-bulk voltage of the sampling switch and of its input device apart from `peak_v`. The gate of these two devices is boosted only while the channel is inverted, so the oxide then sees the gate-source or gate-drain voltage. You should treat `peak_gate_bulk_v` as information and not compare it with the 1.65 V limit.

## Top-plate parasitic

Cp counts every top-plate capacitance that the DAC does not drive. The bootstrap and short figures come from an AC probe at 0.6 V with the switches open. The comparator input is assumed at 4 fF.

| Part | tt | bcs | wcs |
|---|---|---|---|
| Bootstrap switch (fF) | 13.8 | 13.7 | 13.9 |
| Short and clamps (fF) | 5.0 | 4.9 | 5.0 |
| Comparator input (fF) | 4.0 | 4.0 | 4.0 |
| Wiring estimate (fF) | 1.5 | 1.35 | 1.65 |
| Cp (fF) | 24.3 | 24.0 | 24.6 |
| Unit Cu (fF) | 15.9 | 14.3 | 17.4 |
| Cp / Cu | 1.53 | 1.68 | 1.41 |

Cp is above the 1.3 Cu budget at every corner, so the range is about 0.995 of 1.6 V at bcs. The range is 1.6 V x 128 Cu / (127 Cu + Cp), and the project row needs 0.998 to 1.003 of 1.6 V, which is Cp between 0.62 Cu and 1.26 Cu. The table below is computed from the Cp figures above with the unit scaled. The tracking estimate uses (50 + 74 + 46) ohm at ss_cold (source, bootstrap Ron, vmid paths) times the array and Cp at wcs, and the 2.0 ns window needs 7 time constants.

| Unit (um) | Cu tt (fF) | Range tt | Range bcs | Range wcs | Tracking 7 tau, ss_cold (ns) |
|---|---|---|---|---|---|
| 3.2 (current) | 15.9 | 0.9959 | 0.9947 | 0.9968 | 2.7 |
| 3.6 | 20.0 | 0.9983 | 0.9974 | 0.9991 | 3.4 |
| 3.7 | 21.1 | 0.9988 | 0.9980 | 0.9995 | 3.5 |
| 3.8 | 22.3 | 0.9993 | 0.9985 | 1.0000 | 3.7 |
| 4.0 | 24.6 | 1.0001 | 0.9994 | 1.0007 | 4.1 |

No unit meets both the range row and the tracking window. A 3.7 um unit is the smallest that meets the range at every corner, but the tracking window already fails at ss_cold with the 3.2 um unit. The unit is therefore left at 3.2 um. The range can only be met without a slower array by removing top-plate capacitance, and the bootstrap switch (13.8 fF) is the largest part.

## Known gaps

The budgets of this block do not all hold together on this kit.

- Ron at ss_cold and a 1.0 V input is 74 ohm at 24 um. Body effect at a 1.0 V source leaves about 0.4 V of overdrive, and about 39 um would be needed for 60 ohm, which adds another 9 fF to Cp.
- The short settles in 5.3 ns at ss_cold. About 26 um would be needed for 1.8 ns, which puts about 15 fF on each plate. Because the search only uses the MSB vote of a calibration conversion, a longer calibration delay (about 5.5 ns) is a cheaper fix than a wider switch.
- The MSB step takes 638 ps at ss_hot per side against 250 ps. The difference of the plates settles in 266 ps. The rest is the vmid node, which dips by about 15 mV and recovers through its 50 ohm source. See the vmid settling and decoupling notes.
- The drivers of the lower weights were resized for the wider pairs, but their own steps were not simulated.
- In power-down the bootstrap nodes xg and vsw are held only by leakage (6 mV and 49 mV after 400 ns at ff_hot, bootstrap_powerdown). See the power-down note. The boost bottom plate of the short is driven to vss by its shb pull-down whenever sh is low, which the power-down convention guarantees.
- The DAC has 62 transistors against a budget of 60.
