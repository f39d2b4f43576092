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

In the DAC each weight k has its own bottom plate. It goes to vss when d_k is high, to vref when u_k is high, and to vmid through two series NMOS gated by NOT d_k and NOT u_k when both are low. The 127 unit capacitors (cap_cmim, 3.2 um square) sit on an 8 x 16 grid in the order given in the netlist, with one empty site and no dummy. Half of the channel's vref decoupling (8 pF) and vmid decoupling (2 pF) is inside each DAC.

## Results

Each figure comes from the schematic, run by hand with the corner's model libraries, one bench at a time.

| Bench | Figure | Corner | Value | Target |
|---|---|---|---|---|
| bootstrap_ron | ron_max_ohm | tt | 51.2 | |
| bootstrap_ron | ron_max_ohm | ss_cold | 74.3 (48.4 at 0.2 V, 60.1 at 0.6 V) | 60 |
| cdac_settle | msb_settle_ps | tt | 577 | |
| cdac_settle | msb_settle_ps | ss_hot | 983 | 250 |
| short_settle | short_settle_ps | tt | 2391 | |
| short_settle | short_settle_ps | ss_cold | 5327 | 1800 |
| stress | peak_v | ff_hot | 1.558 | 1.65 |
| stress | peak_gate_bulk_v | ff_hot | 2.023 | |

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

Cp is above the 1.3 Cu budget at every corner, so the range is about 0.995 of 1.6 V at bcs.

## Known gaps

The budgets of this block do not all hold together on this kit.

- Ron at ss_cold and a 1.0 V input is 74 ohm at 24 um. Body effect at a 1.0 V source leaves about 0.4 V of overdrive, and about 39 um would be needed for 60 ohm, which adds another 9 fF to Cp.
- The short settles in 5.3 ns at ss_cold. About 26 um would be needed for 1.8 ns, which puts about 15 fF on each plate. Because the search only uses the MSB vote of a calibration conversion, a longer calibration delay (about 5.5 ns) is a cheaper fix than a wider switch.
- The MSB step takes about 1 ns at ss_hot. The vmid switches see only vdd - 0.4 V of gate drive, so the bottom plates that stay at vmid are kicked by the top-plate step and recover slowly. The three-stage MSB drivers add about 200 ps. See the vmid settling note.
- The DAC has 62 transistors against a budget of 60.
