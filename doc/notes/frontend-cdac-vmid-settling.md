# DAC MSB step limited by the vmid switches

## What failed

With vmid switch pairs of 0.5 um per unit weight, the MSB step took 768 ps at tt against 250 ps. Doubling the pairs for weights 32 to 1 brought it to 577 ps at tt, and it is 983 ps at ss_hot.

## Cause

When the MSB bottom plate moves, the top plate steps by about 0.2 V. The other bottom plates sit at vmid and couple to the top plate, so they are kicked by up to 0.13 V. The series vmid switches have only vdd - 0.4 V of gate drive (0.68 V at ss), about 3.4 kohm um each at ss_cold, so the kicked plates recover with a time constant of 150 to 200 ps. The three-stage MSB drivers add about 200 ps at ss_hot before the step starts.

## Status

Not fixed. A single vmid NMOS per weight, gated by a NOR of d_k and u_k, halves the path for the same width but costs transistors. A gate drive above vdd for the vmid switches, or complementary inputs from the bit cells, would remove a driver stage.
