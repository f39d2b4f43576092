# Sequencer rework attempt

This note records a rework of `timing` and `loop` that did not reach a working conversion. The committed first cut is unchanged. The trial netlists are not in the repository.

## What was tried

The timing cell was rebuilt around a conversion latch set by clk while strobe is high, so no set window is needed. trk is a NOR of clk, conv and pd, so tracking starts only while clk is low and a conversion that ends during clk high cannot restart. The timeout ramp charges through a kit resistor only while clk is low and conv is high, so it is referenced to the falling edge of clk and the speed pin is no longer needed. The arm stages were cleared by conv_b, which removed the rst inverter. In the loop, the settling window was set by one rhigh resistor in the pull-down of a busy stage.

## Results

All figures come from benches/sequencer_timing.sp at tt with the trial cells.

| Figure | Value |
|---|---|
| msb_ns | 0.83 |
| later bit (MSB to bit 6) | 0.88 ns |
| timeout_ns | 5.78 |
| eighth_ns | not reached, the timeout fired first |
| code_out | 167 (expected 166) |

## Causes

- The conv node drove the calibration delay network (bypass PMOS, resistor and capacitor) besides five gate inputs. Three stacked PMOS needed 150 ps to raise it and go followed 120 ps later, so the MSB alone took 0.83 ns.
- The busy and ready stages added two gates to the path from a decision to the fall of clkc, and the store itself takes about 120 ps. With a 167 ps comparator stand-in, a 300 ps settling window cannot fit in 600 ps unless the store and the reset path each drop to about one gate.

## Leakage at ff_hot

A hand deck at ff, 85 C and 1.32 V gave these off currents at Vgs = 0 and Vds = 1.32 V.

| Device | Off current |
|---|---|
| nmos w=1u l=0.13u | 1.9 nA |
| two stacked nmos w=1u l=0.13u | 0.40 nA |
| nmos w=0.15u l=0.5u | 5.5 nA |
| pmos w=1u l=0.13u | 4.3 nA |
| pmos w=0.3u l=0.4u | 0.19 nA |

Note that a longer nmos channel leaks more in this kit, because its threshold is lower. A 5 fF node that floats for 16 ns on a single off device moves by about 0.6 V to 6 V, so the register and every node that must hold for 16 ns need static feedback. Keep this in mind when you cut keepers to save transistors. Static latches for the register (54) and kept bit cells (96) leave little of a 200 budget for the arms, loop and timing.

## Next steps

Take the calibration delay off the conv node (gate the loop with a separate delayed copy only in calibration), keep the first cut's three-stage path from a decision to the fall of clkc, and place the settling resistor on the rising path only.
