# Register bits lost at ss_cold

## Failure

At ss_cold the sequencer bench read 175 for both forced conversions, against 168 and 128. Only the bits whose storage node had to fall (through the NMOS pass device) were loaded. A hand run showed the storage node of bit 2 rising from 0.19 V to only 0.77 V during the 330 ps load window, and the keeper pulled it back once the window closed. The kit sg13g2_o21ai_1 that formed the bit pulls up through two 1.12 um PMOS in series, and its output sagged to 0.89 V while it charged the storage node through a 0.8 um PMOS pass device. The stronger output inverter added earlier (2/1 um against 0.8/0.4 um) had doubled that node's load.

## Fix

The bit-forming gate is now a hand-sized cell (regform, 2.5 um series PMOS) and the PMOS pass device is 1.5 um. The same bench at ss_cold then read 168 and 128 with ready 248 ps after the last code output settled.
