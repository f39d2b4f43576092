# Bootstrap nodes held by leakage in power-down

## What failed

In power-down the recharge node vsw and the gate-control node xg of the bootstrap were not driven. After 400 ns at ff_hot they sat at 49 mV and 6 mV (bootstrap_powerdown).

## Cause

The recharge PMOS (gated by pd) opens, and the PMOS between vsw and the boost node has its gate and source at vss, so nothing drives vsw. xg is reached only by a PMOS from the boost node, which is clamped to vss, and by an NMOS gated by trk, which is low.

Moving the pd PMOS between vsw and the boost node would hold vsw at vdd and, with the xg PMOS fed from vsw, hold xg at vdd as well. It puts 2.3 V from gate to channel on the pd PMOS while tracking at ff_hot, so it was not used.

## Fix

Each node has its own 0.15/0.5 um NMOS to vss, gated by pd. Neither node exceeds about 1.55 V in operation, which is what the drain of xn already sees in hold, so no cascode is needed. The stress bench now includes both devices, and `peak_v` stays at 1.557 V at ff_hot.

After 380 ns of power-down vsw and xg are within 0.1 mV of vss at every corner (bootstrap_powerdown, 0.09 mV and 0.003 mV at ff_hot). The bootstrap now has 16 transistors.
