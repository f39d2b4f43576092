# Register regeneration after a late decision

Each code bit of netlists/register.spice is a pass-gate latch (regbit) that loads in the window after the end of conversion. A decision that the comparator gives just after the timeout's grant can still reach a bit cell before the footer turns off, so a bit line may be moving while the window closes. The latch then closes on a level between the rails, and it must take that level to a rail well before ready rises.

## Failure

end_sweep missed ready_sweep at tt with -206 ps, in the CI run of commit d539da6 and again in a hand run of commit b860afe (`signoff sim signoff/dogwood.toml end_sweep --corner tt`, 2026-12-21). In the failing step a decision was released 49 ps after the grant. code3 came out of the window at 0.46 V and took about 0.8 ns to reach vdd, and ready rose while it was at about 0.65 V, 200 ps before it settled.

## Cause

- The latch held its state through an always-on keeper of 0.15 um by 1 um devices, sized weak so that the pass gate could overwrite it. A level near the latch's trip point therefore regenerated slowly.
- The completion detector (railcheck) flags an output as moving only between 0.51 and 0.65 V at tt, although its comment gave a third and two thirds of the supply. Its weak devices have minimum length, so both inverters trip close to mid-supply, and the slowly rising code3 passed 0.65 V long before it reached the rail.

## Fix

The keeper is a clocked inverter (1 um PMOS and 0.5 um NMOS pairs), cut off while ld is high, so it no longer fights the pass gate and can be strong. A bit that closes between the rails now leaves the detector's window within a few regeneration time constants.

A wider detector window was tried and left out. With 1 um long weak devices the window moved to 0.43 to 0.69 V, but the weak devices then took so long to report an output at its rail that ready came about 0.8 ns later at tt (end_sweep printed 1201 ps against 393 ps), and at ss_cold the pilot conversion of end_sweep had no ready at all before the next clock edge (hand runs of 2026-12-21). The window of 0.51 to 0.65 V still holds the point where a resolving bit sits, near the output inverter's trip point, and the comment in the netlist now gives those figures.

A probe of one regbit at tt with a 10 fF load (hand decks in a build folder, not kept in the repository, 2026-12-21) ramps d from 0 to 1.2 V in 600 ps and closes the latch at 41 times 2 ps apart across the ramp. It measures the time from the close until q stays within 0.12 V of a rail.

| Keeper | Longest settling over the 41 closes |
|---|---|
| always-on, 0.15 um by 1 um (before) | 1237 ps |
| clocked, 1 um and 0.5 um pairs (kept) | 317 ps |
| clocked, 2 um and 1 um pairs, output NMOS 2 um | 358 ps |

The wider keeper loads q with more gate and regenerated no faster, so the middle size was kept. A DC sweep of the detector's inverters in the same way gave trip points of 0.508 and 0.647 V, and 0.426 and 0.686 V with 1 um weak devices.

The register also stays open in power-down now (doc/notes/operating-point-ss-cold.md), which changes the load gate from a nand2 to an a21oi. sequencer_timing at tt printed close_ps (grant to register closed) of 484 ps with the a21oi and the old keeper and 491 ps with the clocked keeper, in hand runs of 2026-12-21.
