# Bootstrap nodes held by leakage in power-down

## What failed

In power-down the recharge node vsw and the gate-control node xg of the bootstrap are not driven. After 400 ns at ff_hot they sit at 49 mV and 6 mV (bootstrap_powerdown).

## Cause

The recharge PMOS (gated by pd) opens, and the PMOS between vsw and the boost node has its gate and source at vss, so nothing drives vsw. xg is reached only by a PMOS from the boost node, which is clamped to vss, and by an NMOS gated by trk, which is low.

Moving the pd PMOS between vsw and the boost node would hold vsw at vdd and, with the xg PMOS fed from vsw, hold xg at vdd as well. It puts 2.3 V from gate to channel on the pd PMOS while tracking at ff_hot, so it was not used.

## Status

Not fixed. Each node needs its own driven path in power-down, and the cell is at its limit of 14 transistors.
