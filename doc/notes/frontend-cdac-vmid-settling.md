# DAC MSB step limited by the vmid switches

## What failed

With vmid switch pairs of 0.5 um per unit weight, the MSB step took 768 ps at tt against 250 ps. Doubling the pairs for weights 32 to 1 brought it to 577 ps at tt, and it was 983 ps at ss_hot.

## Cause

When the MSB bottom plate moves, the top plate steps by about 0.2 V. The other bottom plates sit at vmid and are kicked by the top-plate step. The MSB switch and the vmid pairs of the kicked plates are in series through the floating top plate, so the step settles with (R_msb + R_vmid) x about 0.5 pF. The series vmid pairs have only vdd - 0.4 V of gate drive, about 3.2 kohm um each at ss_hot. The MSB drivers added 100 to 150 ps, mostly in the first d6 stage, which drove the 48 um pair gate.

Skewing the drivers alone made the step slower at tt (660 ps), because the faster edges injected more charge into vmid.

## Fix

The vmid pairs of weights 32 to 1 are 3 um per unit, the MSB vss switch is 32 um, its vref switch 192 um, and the MSB pair is cut to 40 um. The drivers are skewed toward the step edge. The step takes 304 ps at tt and 638 ps at ss_hot per side (cdac_settle). With the first-cut pairs (1 um per unit) it takes 397 ps at tt, and with the first-cut MSB switches 495 ps.

## Status

ss_hot is still above 250 ps per side. With the 4 um unit (1.56 times the charge) the vmid pairs of weights 32 to 1 and their drivers were scaled by 1.5. The step then takes 1268 ps per side and 477 ps for the difference of the plates at ss_hot, and 1285 ps and 390 ps at tt (cdac_settle). Without the scaling the difference took 586 ps at ss_hot. Scaling the weight-64 switches and drivers as well gave 463 ps, and scaling them alone 582 ps, so they were left as they were. The per-side error is the vmid node recovering through 50 ohm, which both plates see alike.

The 4 um unit was later dropped for the 3.2 um unit, and the scaled vmid pairs were kept. cdac_settle gives 312 to 438 ps for the plate difference at the crossed corners (crossed-corners.md).
