# Comparator and offset trim

The comparator is a StrongARM latch with an NMOS input pair, a clocked tail, cross-coupled NMOS and PMOS pairs, PMOS reset devices on all four internal nodes and equalizers across both node pairs. A 6-bit differential trim of switched MOS capacitors on the two integration nodes (the drains of the input pair) sets its trip point. The cell is `comparator` in `netlists/comparator.spice` and holds 49 transistors.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | top plates P and N, common mode about 0.6 V, at most 8.52 fF each with clkc low |
| clkc | input | high evaluates, low resets; about 29 fF of load at tt with clkc low and 38 fF with clkc high (29 and 27 fF in the first cut, from an AC probe in a hand deck), so it needs a strong driver |
| outp, outn | output | both low in reset, exactly one rises in evaluation; outp high means v(inp) - v(inn) is above the trip point |
| t5 .. t0 | input | static trim code, driven through kit buffers (sg13g2_buf_1) |
| vdd, vss | supply | |

## Operation

While clkc is low, the reset devices pull the integration nodes (dp, dn) and the latch nodes (lp, ln) to vdd, and the equalizers clear any difference left by the last decision. When clkc rises, the input pair discharges dp and dn at a rate set by its input. Once they have fallen by about a threshold, the latch NMOS conduct, lp and ln fall, and the cross-coupled pairs regenerate. outp is the inverse of lp and outn the inverse of ln.

The input pair uses L = 0.3 um, whose threshold is lower than that of a short device, so it still conducts at ss_cold with the 0.6 V common mode. Each device is 7.8 um wide in 4 fingers, for a common-centroid layout. The tail has L = 0.2 um, which limits the pair's current at ff_hot and narrows the spread of the trim step. The output inverters are about 1.9 times stronger in their NMOS, relative to their PMOS, than the latch inverters, so they switch below the latch's metastable level (0.51 V at ss, 0.66 V at ff_hot) and a latch that hangs leaves both outputs low. With lp and ln tied together and clkc high, both outputs stay at or below 0.093 V at every corner (DC operating point in a hand deck).

## Trim

Each trim bit k is a MOS capacitor of 2^k fingers (0.15/0.2 um each) on dp and an equal one on dn. A capacitor is large when its source/drain is low (channel inverted) and small when it is high. Setting t_k inverts the dp-side capacitor and turns off the dn-side one, so dp integrates more slowly and the trip point rises with the code. At code 31.5 both nodes carry the same capacitance, so a matched comparator has its trip point midway between codes 31 and 32.

Every capacitor is driven by an inverter scaled with its bit weight, and the kit buffer on the pin serves as the matching driver for bits 2 to 0. Equal driver resistance times capacitance keeps the bits binary at every corner. A bank of 34 always-on minimum-length MOS capacitors on each node sets the size of the step. The bank loses more capacitance than the trim units at ss_cold, which narrows the spread of the step over the corners. The schematic carries 2 fF of wire on dp and dn and 1 fF on lp and ln, which the extracted layout will replace. Each fF of wire on dp lowers the step by about 3 %, so the bank must be resized if the layout's wire differs much from 2 fF.

## Results

Every figure comes from the schematic, run through `signoff sim` at the four corners of the sign-off configuration, one bench at a time.

| Bench | Figure | tt | ss_cold | ss_hot | ff_hot | Target |
|---|---|---|---|---|---|---|
| trim | span_mv | 41.38 | 26.09 | 36.20 | 57.96 | at least 24, and 26 at ss_cold |
| trim | step_max_mv | 1.39 | 0.90 | 1.24 | 1.90 | at most 2, and 1.9 at ff_hot |
| trim | step_mean_mv | 1.31 | 0.83 | 1.15 | 1.84 | |
| trim | centre_mv | -0.00 | -0.01 | -0.01 | -0.02 | 0 |
| comparator_delay | decision_1mv_ps | 477 | 781 | 736 | 369 | 500 at the ss corners |
| comparator_delay | decision_20mv_ps | 350 | 503 | 496 | 282 | 275 at the ss corners |
| comparator_delay | regen_tau_ps | 49 | 124 | 92 | 33 | 75 at the ss corners |
| comparator_delay | node_cap_ff | 37.3 | 36.4 | 35.9 | 38.1 | 20 |
| comparator_delay | input_cap_ff | 8.44 | 8.32 | 8.30 | 8.52 | 8.6, and no more than the first cut |
| comparator_delay | power_uw | 240 | 176 | 185 | 327 | about 630 at tt |
| comparator_delay | glitch_mv | 20.4 | 7.8 | 14.4 | 43.1 | |
| comparator_noise | noise_uv | 264 | 212 | 295 | 324 | 500 |

The trim meets both rows of the specification at every corner, with 8.7 % margin on the span at ss_cold and 4.8 % on the step at ff_hot. The ratio of the largest step at ff_hot to the mean step at ss_cold is 2.30, which leaves no room between the two corner aims. The span aim at ss_cold is met (26.09 mV against 26) and the step aim at ff_hot is missed by 0.004 mV (1.904 mV against 1.9), see the note on the trim step spread.

The decision times, the regeneration time constant and the node capacitance miss their budgets (see the notes on decision time and on the integration node capacitance). The first cut took 842 ps for 1 mV and 615 ps for 20 mV at ss_cold on the same bench. The input capacitance stays below the first cut's at every corner (8.57, 8.45, 8.43 and 8.66 fF at tt, ss_cold, ss_hot and ff_hot, from a hand deck with the same AC probe on the first cut's netlist).

comparator_delay bisects the trip point of the second of two decisions to 0.3 uV in each direction, with the first decision made 1 mV on the other side, and then times the second decision for 1 mV, 20 mV and 0.1 mV. Each decision is timed from clkc at the pin to the winning output at vdd/2 after a 0.3 ns reset, and the slower direction is reported. The regeneration time constant is the added delay of the 0.1 mV decision over the 1 mV one, divided by ln 10. node_cap_ff is the larger of dp and dn from an AC probe at code 32, with clkc high, the node pinned at vdd - 0.25 V and the latch nodes at vdd. input_cap_ff is the larger of inp and inn from an AC probe with clkc low. The power counts nine decisions per 8 ns conversion from the comparator's own supply, without the clock driver and trim buffers. The glitch figure is the highest level that the losing output reaches.

The noise figure is an estimate from .noise, because devices are silent in transient. It integrates the input-referred spectrum of the input pair, biased at mid-integration, from 1 MHz up to 1/(2T), where T is the integration time measured at the same corner. Latch noise is divided by the integration gain and is not counted.

## Crossed corners

`signoff sim benches/crossed.toml` ran comparator_delay and trim once at each crossing of the specification's ranges. These corners are outside the sign-off and hold no row.

| Corner | decision_1mv_ps | decision_20mv_ps | regen_tau_ps | node_cap_ff | input_cap_ff | power_uw | span_mv | step_max_mv |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high | 592 | 461 | 50 | 36.8 | 8.19 | 268 | 31.07 | 1.04 |
| ff_hot_low | 444 | 316 | 48 | 37.9 | 8.66 | 217 | 53.24 | 1.76 |
| ss_cold_bcs | 775 | 499 | 123 | 36.0 | 8.32 | 174 | 26.38 | 0.90 |
| ss_hot_bcs | 730 | 493 | 91 | 35.5 | 8.30 | 184 | 36.59 | 1.27 |
| ff_hot_wcs | 372 | 284 | 33 | 38.5 | 8.52 | 330 | 57.32 | 1.86 |

## Offset

The offset bench runs one mismatch sample per call. A first ngspice run fires the comparator once per strobe with both inputs tied to 0.6 V, through the search logic under d_cosim, until cal_done. A second set of runs then bisects the trip point at code 32 and at the code that the search found, with the same header and the same circuit, the search replaced by sources. The comparator is the first instance in both decks and the kit cells follow in the same order, so the mismatch draw is the same in both.

| Corner | Sample | untrimmed_mv | trimmed_mv | Code |
|---|---|---|---|---|
| tt | 1 | -4.03 | -0.12 | 35 |
| tt | 2 | -2.08 | -0.81 | 33 |
| tt | 3 | -3.10 | -0.56 | 34 |
| ss_cold | 1 | -3.59 | -0.27 | 36 |
| ss_cold | 2 | -2.17 | -0.51 | 34 |
| ss_cold | 3 | -2.32 | 0.02 | 35 |

`signoff sim signoff/dogwood.toml offset --corner tt,ss_cold --samples 3` made these figures. The row's 10 samples, and the ss_hot and ff_hot corners, were not run on this netlist. Three samples give no useful sigma. From the Pelgrom coefficient the input pair alone contributes 3.6 mV, and the first cut's 10 samples at tt gave 3.39 mV.

A binary search stops at the highest code whose trip point is still below zero, so the trimmed offset is normally negative and within one step of zero.

## Testbenches

| Bench | Kind | Prints | Time at tt |
|---|---|---|---|
| benches/comparator_delay.sp | deck | decision_1mv_ps, decision_20mv_ps, regen_tau_ps, node_cap_ff, input_cap_ff, power_uw, glitch_mv | 80 s |
| benches/comparator_noise.sp | deck | noise_uv | 2 s |
| benches/trim.py | command | span_mv, step_max_mv, centre_mv, step_mean_mv | 4 min |
| benches/offset.py | command | untrimmed_mv, trimmed_mv, trim_code | 1.5 to 2 min a sample |

The trim bench finds all 64 trip points to 0.05 mV. It bisects codes 0 and 2^k over +-100 mV, predicts every other code from those bit weights, and bisects it within +-1.5 mV of the prediction; a code that lies outside its bracket is searched again over the whole range. Each round of the search is one batch ngspice run, and every decision is read while clkc is still high. Without the $SIGNOFF variables, both command benches fall back to a typical header that they write themselves, to `netlists/comparator.spice` and to the folder `build/trim` or `build/offset`.

The planted fault in `tests/faults/trim_bit4_half.patch` sizes trim bit 4 at 8 fingers instead of 16. With it applied to a copy of the netlist, trim at tt gave a largest step of 12.37 mV, so trim_step fails. The other corners were not run with the fault.

The noise bench and the delay bench pin dp, dn, lp and ln through resistors. Once the comparator is drawn, these four nets must carry labels in the layout.
