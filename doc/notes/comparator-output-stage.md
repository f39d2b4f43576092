# Faster output inverters let both outputs rise

## What failed

The single output inverter on each latch node (2/0.2 um NMOS, 0.6 um PMOS) took about 280 ps of the 615 ps decision for 20 mV at ss_cold, from the latch node crossing vdd/2 to the output crossing vdd/2. Stronger pull-ups made the decision faster but broke the masking of a metastable latch. With lp and ln tied together and clkc high (a DC operating point at each corner), both outputs rose:

| Output inverter | Latch (NMOS, PMOS) | Outputs at metastability | Decision 20 mV, ss_cold |
|---|---|---|---|
| 2/0.2 um, 0.6 um (first cut) | 2/0.2 um, 1.5 um | 0.04 to 0.06 V | 536 ps |
| 1/0.2 um, 1.2 um | 2/0.2 um, 1.5 um | 0.80 to 0.86 V | 419 ps |
| 1/0.13 um, 1.5 um | 2/0.2 um, 1.5 um | 1.04 to 1.13 V | 398 ps |
| 2.3/0.2 um, 1.6 um | 1.5/0.2 um, 2 um | 0.07 to 0.09 V | 423 ps |

The decision times come from a hand deck with the input 20 mV past an estimated trip point and a 23 fF integration node, so they compare output stages but are not the bench figure.

## Cause

A balanced latch with clkc high settles where its own NMOS and PMOS carry the same current, so its metastable level is the switching point of the latch inverter. At ss_cold that level (about 0.5 V) is close to the NMOS threshold, so an output inverter can only stay below it if its NMOS is clearly stronger, relative to its PMOS, than the latch's NMOS is relative to the latch's PMOS.

## Fix

The output inverter is sized from the latch ratio: its NMOS to PMOS strength ratio, (W/L)n over (W/L)p, is about 1.9 times that of the latch inverter. A wider latch PMOS (2 um) raises the latch's metastable level, which leaves room for a 1.6 um output PMOS. At every corner both outputs now stay at or below 0.093 V at metastability.

Two other output stages were tried and dropped, because both were slower than the single inverter:

- Three inverters (a small skewed one, then two normal ones) took 552 ps for 20 mV at ss_cold against 478 ps for the single inverter on the same 34 fF node, because the skewed first stage still waits for the latch node to fall low.
- An output PMOS fed from the opposite latch node masks by itself, but the winning latch node sags to about 0.84 V during regeneration, and the output took 526 ps on the 23 fF node.
