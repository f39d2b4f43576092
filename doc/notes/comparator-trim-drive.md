# Trim off centre and a short MSB

## What failed

The first trim array drove the inp-side capacitors from small internal inverters (0.3/0.45 um) and the inn-side capacitors straight from the trim pins. At tt the trip point at the centre (between codes 31 and 32) sat at -3.8 mV instead of zero. Once both sides had equal drivers, the step from code 31 to 32 was still 0.55 mV against a mean step of 1.4 mV, and at ff_hot the trip point at code 32 fell below the one at code 31.

## Cause

While an integration node falls, the channel charge of every inverted trim capacitor flows out through its driver. A weak driver lets the source/drain node bounce and the capacitor loses part of its effect. The unequal drivers made the two sides unequal, and equal but unscaled drivers made bit 5 (18 fF) weaker than bits 4 to 0 together. The loss grows as integration gets faster, so it was worst at ff_hot.

## Fix

Each bit drives both of its capacitors from inverters scaled with its weight, so every capacitor sees about the same driver resistance times capacitance. Bits 2 to 0 drive their inn-side capacitors from the pin, and the kit buffer that drives the pin matches the 0.74/1.12 um inverter on the inp side. The centre is now within 0.02 mV of zero and the step at code 32 is within 6 % of the mean at every corner.
