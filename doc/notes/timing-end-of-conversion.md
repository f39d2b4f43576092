# End of conversion on an arbitrated grant

## Design

The conversion now ends on the grant of a mutual-exclusion element in netlists/timing.spice. One request is the timer's expire signal (masked while clk is high), the other is the loop's valid signal, the inverse of the idle node that the comparator outputs pull down. Two cross-coupled NAND gates hold whichever request came first, and a filter (a PMOS from the other gate's output, an NMOS to ground) passes the grant only once the two gate outputs have parted by a threshold, so a metastable pair never reaches the logic behind it.

| Case | What happens |
|---|---|
| A decision is seen before the timeout | The grant waits until the capture is stored and the comparator has reset, then ends the conversion with that bit stored |
| The timeout comes first | The grant turns the capture footer off (the loop's phase gate takes it as a second input) and stops the loop. While off, the footer holds the capture stacks at vdd, so a decision that comes later neither starts a capture nor disturbs a capture node, and the register forms the forced code |

The grant reaches the end-of-conversion gate directly, two gates ahead of the state latch, and tracking starts from that end signal. The register loads in a window of one delay gate after the end, and the bit cells reset only once the window has closed, so tracking may start before the register has closed without moving its inputs.

ready and the search's strobe wait for completion. Each code output has two skewed inverters that trip at about a third and two thirds of the supply, and a NAND tree flags any output between them. A slow node charges through a weak PMOS only once the register has closed and the detector has had a delay gate to see the outputs move, and only while every output is at a rail and clk is low. Any output that leaves its rail discharges the node at once, so ready rises a slow-node delay after the last output has settled, whatever delay the last decision or a forced code had.

## Failures met and their fixes

| Failure | Cause | Fix |
|---|---|---|
| The register never loaded, every code read 255 | A window of three inverter delays, driven by a NAND2 of drive 2 into twenty pass-gate inputs, peaked at 0.24 V | Window of one kit delay gate, ld and ld_b each from an inv_4 |
| Tracking started 586 ps after the grant at tt | Three series PMOS in the end gate and a four-input NOR driving the sampling switches | The grant enters the end gate directly through NAND gates, and trk is a hand-sized NOR2 of clk and a precombined enable |
| ready rose 0.7 to 1.0 ns after the codes settled | The detector's weak inverters had 0.5 um channels and took 300 to 500 ps to report a rail | Minimum-length skewed inverters |
| The slow node reached 0.68 V before the detector reported the outputs moving | The node began charging as the window closed, while the detector still saw the old code | The node starts charging one more delay gate after the window |
| ready fell 400 ps after the clock edge at ss_hot | The slow node's discharge lay in the path from clk to ready | strobe_b takes clk_low as a second input, and clk_low is a NOR2 of drive 2 |
| A decision released 88 ps after the grant at ff_hot dipped code2 and code3 by 0.4 V, 45 ps before ready, and one released 109 ps after it at ss_cold moved a code output 690 ps after ready | The comparator output reached the pending cell's capture stack with the footer off, so its capture node shared charge with the floating stack and footer nodes while the register was loading, and the register kept a level between the rails that its keeper resolved later | The footer is a full inverter that holds the stacks and the shared footer node at vdd while it is off, and the slow node waits for the longer kit delay gate (dlygate4sd2) after the window (end_sweep at ss_cold and ff_hot, below) |
| The sweep bench released its decision only at the solver's 20 ps time points | A hard-edged control for an ideal switch | The control ramps over 20 ps and the clamp is a conductance scaled by it |
| The sweep bench stopped with a time step too small at clock edges at ss | The fixture's input and conversion count changed in a step at the clock edge | The input is a repeating PWL that changes 1 ns before each edge, and the count steps 1.5 ns before it |
| The sweep bench's operating point did not converge at ss_cold | Nodes held only by subthreshold currents when cold | The bench shunts every node by 1 Tohm |

## Sweep results

end_sweep holds the comparator's decision and releases it at 21 times 10 ps apart, from about 100 ps before to about 100 ps after the grant, and prints the least ready margin. Hand runs through `signoff sim signoff/dogwood.toml end_sweep` on 2026-12-21:

| Netlists | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| first cut of the arbiter, gate-delay timeout | 508 ps | time step too small | 1004 ps | 374 ps |
| period timer, footer open while off | 406 ps | -690 ps | 789 ps | 45 ps |
| footer holding the stacks at vdd | | 450 ps | | 256 ps |
| clocked keeper in each register bit, register open in power-down, reworked timer | 382 ps | 550 ps | 419 ps | 245 ps |

With the third line's netlists the CI run of commit d539da6 gave -206 ps at tt, 909 ps at ss_hot and 256 ps at ff_hot, and the cause of the miss at tt is in doc/notes/register-regeneration.md. The last line comes from hand runs of 2026-12-21 (`signoff sim signoff/dogwood.toml end_sweep --corner CORNER`).

## In the converter

The CI run of commit d539da6 ran every converter bench with the timer, the arbiter and the completion detector. Four things failed or moved there that the block benches did not show.

| Failure | Cause | Fix or status |
|---|---|---|
| convert, sine_low and sine_high found no operating point at ss_cold and 125 MS/s | Nodes held only by subthreshold currents when cold, as in the sweep bench; at 62.5 MS/s the same benches converged | The convert deck shunts every node by 10 Gohm. A shunt of 1 Tohm on every bench of the sign-off was tried first, and it lost the operating point at ss_cold and 62.5 MS/s, which had converged without it. With 10 Gohm the convert bench converges at ss_cold at both speeds. The same shunt in the sine decks moved a decision in the tt record so that code bit 1 was still at 0.73 V 50 ps after a ready at 1018.9 ns (hand run), so the sine decks are left without it and still find no operating point at ss_cold |
| The convert record at ss_hot and 125 MS/s ended after 8 ready pulses, against 9 staircase levels | cal_done rises about 51 periods after power-down release at ss_hot, against about 43 at tt, so fewer conversions are left before the run ends; why calibration takes longer at ss was not traced | The convert bench runs four periods longer, so the staircase is read at ss too (its later levels) |
| The timeout comes at about 5.7 ns at tt and 6.0 to 6.5 ns at ss in the converter records, against 5.51 to 5.85 ns in sequencer_timing | Not traced. The converter's clock comes through a kit buffer of drive 1 into a heavier clock net, and the records time the grant after one more gate | Open; the tracking row is judged on sequencer_timing |
| Standby current at ff_hot rose from 6.69 to 9.37 uA | Not traced; the timer alone draws about 0.14 uA in power-down, so most of the rise is elsewhere in the new logic | Open, still within 10 uA |

Hand runs of the convert bench after those two fixes (`signoff sim signoff/dogwood.toml convert --samples 0`, 2026-12-21) gave these figures, which no CI run has repeated yet:

| Run | wake_ns | ready_margin_ps | code_error_lsb |
|---|---|---|---|
| tt, 125 MS/s | 356.5 | 389 | 2 |
| ss_cold, 125 MS/s | 413.6 | 760 | 15 |
| ss_cold, 62.5 MS/s | 711.4 | 744 | 1 |
| ss_hot, 125 MS/s | 421.3 | 183 | 3 |
| ff_hot, 125 MS/s | 355.6 | 362 | 1 |
