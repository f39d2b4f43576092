# End of conversion too late at ss_hot

## Failure

With the timeout at 5.37 ns after clk, the sequencer bench at ss_hot put trk's rise 6.36 ns after clk, against 6.2 ns. A hand run found 1.0 ns from the timeout to trk. The timeout gate (sg13g2_nor3_1) rose slowly into the conversion latch (131 ps to conv falling), the end gate (sg13g2_nor3_2, three series PMOS) took 198 ps to rise, and trk came from another three-input NOR 355 ps after the delayed end.

## Fix

- The timeout gate is a sg13g2_nor3_2.
- The end gate is a hand-sized NOR3 with 4 um series PMOS.
- trk is a NOR2 of clk and the inverted delayed end, which power-down already holds high, so the pd input is not needed.
- The timeout chain is one sg13g2_dlygate4sd3_1 and one sg13g2_dlygate4sd2_1, which moves the timeout to 5.17 ns at ss_hot and 4.77 ns at tt.

strobe and ready now come one inverter after the register closes, which holds ready at least 100 ps behind the code outputs. The sequencer bench then gave 6.15 ns at ss_hot for the latest of trk, strobe and ready (5.40 ns at tt).
