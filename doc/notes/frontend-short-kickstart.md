# Short does not close at ss_cold

## What failed

At ss_cold the short never closed. The gate stayed at vss, and the plates kept their 0.8 V difference.

## Cause

When sh rises, the bottom plate of the boost capacitor moves to vmid (0.4 V). The NMOS that pulls the gate-control node down to that plate then has only about 0.68 V of gate drive. It lost to the PMOS that holds the node at the boost node (0.3/0.13 um), so the PMOS that passes the boost to the gate never turned on.

## Fix

The holding PMOS is 0.15/0.5 um and the pull-down NMOS is 2/0.13 um. The short now closes at every corner that was run.
