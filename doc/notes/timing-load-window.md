# Register load pulse too short

## Failure

The first end sequence of the reworked timing cell made the register load pulse as a NOR2 of the end signal and a copy of it delayed by three kit inverters. In a hand run at tt the pulse (ld) reached 0.6 V for only 6 ps. The kit sg13g2_nor2_1 pulls up through two series PMOS into ten pass gates and ld_b, so its output needed about 120 ps to rise, while the three inverters closed the window after about 120 ps.

## Fix

The window is now the end signal and its copy through a kit sg13g2_dlygate4sd2_1, combined in a sg13g2_nand2_2 and driven by a sg13g2_inv_2. At tt the window is about 236 ps wide. trk rises as the window closes, and the bit cells reset after it, so the register is closed before its inputs move.

The register outputs then took about 200 ps at tt to come within 0.1 vdd of their final level, because the output inverter (0.8/0.4 um) drove the 10 fF load against the keeper. It is now 2/1 um. The pass devices were widened later for ss_cold (see timing-register-load.md).
