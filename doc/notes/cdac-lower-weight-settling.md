# Slow settling of the lower DAC weights

## Failure

After the MSB step had been sped up, the weight-32 step in the whole converter at tt still settled with a time constant near 180 ps, and the comparison of the next bit saw the residue while it was still 10 to 20 mV from its final value. The vss switch of weight 32 was 3.5 um, and one small inverter drove both the 32 um vref PMOS and the 96 um vmid NMOS of that weight, so the vmid path opened slowly while the vref path closed. That crowbar also pulled vmid down by about 40 mV. The MSB drivers were skewed toward the conversion edge, so the bottom plate of weight 64 took about 1 ns to return to vmid at the start of tracking.

## Fix

The vss switch and both inverters of weights 32 down to 8 were scaled with their weight (12 um, 6 um and 3 um vss switches, wider u and d inverters), the vref PMOS of weights 32 to 1 were doubled, and the reset edges of the MSB drivers were given about four times their former strength. These sizes were tried in hand runs of the whole converter at tt. The weight-32 step then settled within about 1 mV before the next decision. Bottom-plate junction capacitance does not enter the gain, so the wider switches cost only driver power.

## Tracking after a large step

A hand run at tt with the input stepped from -0.597 V to +0.447 V between two conversions showed a sampled difference 12.2 mV short of the input. The MSB bottom plates were still 16 to 25 mV away from vmid at the sampling edge, because the 40 um vmid pair and its drivers were sized for the conversion edges. With a 120 um pair and stronger reset edges on dn6 and un6 the same run gave 6.5 mV.
