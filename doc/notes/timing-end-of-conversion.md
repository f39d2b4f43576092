# End of conversion on an arbitrated grant

## Design

The conversion now ends on the grant of a mutual-exclusion element in netlists/timing.spice. One request is the timer's expire signal (masked while clk is high), the other is the loop's valid signal, the inverse of the idle node that the comparator outputs pull down. Two cross-coupled NAND gates hold whichever request came first, and a filter (a PMOS from the other gate's output, an NMOS to ground) passes the grant only once the two gate outputs have parted by a threshold, so a metastable pair never reaches the logic behind it.

| Case | What happens |
|---|---|
| A decision is seen before the timeout | The grant waits until the capture is stored and the comparator has reset, then ends the conversion with that bit stored |
| The timeout comes first | The grant turns the capture footer off (the loop's phase gate takes it as a second input) and stops the loop, so a decision that comes later starts no capture, and the register forms the forced code |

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
| The sweep bench released its decision only at the solver's 20 ps time points | A hard-edged control for an ideal switch | The control ramps over 20 ps and the clamp is a conductance scaled by it |
| The sweep bench stopped with a time step too small at 132 ns at ss | The fixture's input changed sign in a step at the clock edge | The input changes sign smoothly 1 ns before each edge |
