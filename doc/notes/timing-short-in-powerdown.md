# Short closed in power-down

## Failure

In the first cut of the timing cell, sh came from NOR3(cal_b, trk, fin_d) with cal_b = NOR(cal, pd). In power-down cal_b is low, trk is low and fin_d is low, so sh was high and the top-plate short was boosted while every other node sat at its power-down level. The search holds cal high in reset, so this happened on every power-down.

## First fix, also wrong

cal_b was changed to NAND(cal, rst_b), where rst_b is low while tracking and in power-down. A hand run of the convert deck at tt (120 ns, speed 1) then showed clkc firing at every clk edge in power-down, and in calibration the MSB was decided 0.17 ns after clk, before the short had closed. The calibration wait (wait = NOR(cal_b, tc)) relies on cal_b being low from the clk edge on, and rst_b only rises after trk has fallen, so the wait opened for one gate delay and the loop fired.

## Fix

cal_b is back to NOR(cal, pd), and pd is a fourth input of the gate that drives sh (sg13g2_nor4_1), so sh is low in power-down without touching the calibration wait.

The reworked timing cell keeps this gate: sh is a NOR4 of cal_b, trk, the end state and pd.
