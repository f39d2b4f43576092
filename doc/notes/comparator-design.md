# Comparator and offset trim

The comparator is a StrongARM latch with an NMOS input pair, a clocked tail, cross-coupled NMOS and PMOS pairs, PMOS reset devices on all four internal nodes and equalizers across both node pairs. A 6-bit differential trim of switched MOS capacitors on the two integration nodes (the drains of the input pair) sets its trip point. The cell is `comparator` in `netlists/comparator.spice` and holds 49 transistors.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | top plates P and N, common mode about 0.6 V |
| clkc | input | high evaluates, low resets; about 28 fF of gate load |
| outp, outn | output | both low in reset, exactly one rises in evaluation; outp high means v(inp) - v(inn) is above the trip point |
| t5 .. t0 | input | static trim code, driven through kit buffers (sg13g2_buf_1) |
| vdd, vss | supply | |

## Operation

While clkc is low, the reset devices pull the integration nodes (dp, dn) and the latch nodes (lp, ln) to vdd, and the equalizers clear any difference left by the last decision. When clkc rises, the input pair discharges dp and dn at a rate set by its input. Once they have fallen by about a threshold, the latch NMOS conduct, lp and ln fall, and the cross-coupled pairs regenerate. outp is the inverse of lp and outn the inverse of ln.

The input pair uses L = 0.3 um, whose threshold is lower than that of a short device, so it still conducts at ss_cold with the 0.6 V common mode. Each device is 8 um wide in 4 fingers, for a common-centroid layout. The output inverters switch well below the latch's metastable level (0.48 V at ss_hot to 0.61 V at ff_hot), so a latch that hangs leaves both outputs low.

## Trim

Each trim bit k is a MOS capacitor of 2^k fingers (0.15/0.2 um each) on dp and an equal one on dn. A capacitor is large when its source/drain is low (channel inverted) and small when it is high. Setting t_k inverts the dp-side capacitor and turns off the dn-side one, so dp integrates more slowly and the trip point rises with the code. At code 31.5 both nodes carry the same capacitance, so a matched comparator has its trip point midway between codes 31 and 32.

Every capacitor is driven by an inverter scaled with its bit weight, and the kit buffer on the pin serves as the matching driver for bits 2 to 0. Equal driver resistance times capacitance keeps the bits binary at every corner. A bank of always-on minimum-length MOS capacitors on each node sets the size of the step. The bank loses more capacitance than the trim units at ss_cold, which narrows the spread of the step over the corners.

## Results

Every figure comes from the schematic, run by hand with the corner's model libraries, one bench at one corner at a time.

| Bench | Figure | tt | ss_cold | ss_hot | ff_hot | Target |
|---|---|---|---|---|---|---|
| trim | span_mv | 40.1 | 25.4 | 35.4 | 56.0 | at least 24 |
| trim | step_max_mv | 1.34 | 0.88 | 1.22 | 1.83 | at most 2 |
| trim | step_mean_mv | 1.27 | 0.81 | 1.13 | 1.78 | about 1.1 at tt |
| trim | centre_mv | -0.01 | -0.01 | 0.02 | 0.00 | 0 |
| comparator_delay | decision_ps | 524 | 842 | 799 | 398 | 300 at the ss corners |
| comparator_delay | glitch_mv | 12.7 | 7.9 | 10.2 | 25.2 | |
| comparator_delay | power_uw | 231 | 172 | 180 | 308 | about 250 at tt |
| comparator_noise | noise_uv | 267 | 216 | 304 | 341 | 500 |

The trim span misses the 26 mV aim at ss_cold, and the largest step is just above the 1.8 mV aim at ff_hot. The ratio of the step at ff_hot to the step at ss_cold is 2.2, so both aims cannot be met at once (see the note on the trim step spread). Both rows of the specification hold, with 5.7 % margin on the span and 8.5 % on the step.

The decision time is the slower of two decisions, each 1 mV from the trip point at code 32 and each following a 0.3 ns reset after a decision of the other sign. It misses its budget at both ss corners by a factor of about 2.7 (see the note on decision time). A 0.25 ns reset still gives correct decisions at tt, ss_cold and ss_hot, and a 0.2 ns reset fails at ss_hot. The glitch figure is the highest level that the losing output reaches. The power counts nine decisions per 8 ns conversion from the comparator's own supply, without the clock driver.

The noise figure is an estimate from .noise, because devices are silent in transient. It integrates the input-referred spectrum of the input pair, biased at mid-integration, from 1 MHz up to 1/(2T), where T is the integration time measured at the same corner. Latch noise is divided by the integration gain and is not counted.

The input capacitance from an AC probe at 0.6 V is 8.6 fF per side with clkc low and about 28 fF with clkc high after a decision, against a budget of 4 fF. The 8 um input pair was kept because a 4 um pair (4.3 fF) decides in 1149 ps instead of 842 ps at ss_cold (comparator_delay on a copy of the netlist).

## Offset

The offset bench runs one mismatch sample per call. A first ngspice run fires the comparator once per strobe with both inputs tied to 0.6 V, through the search logic under d_cosim, until cal_done. A second set of runs then bisects the trip point at code 32 and at the code that the search found, with the same header and the same circuit, the search replaced by sources. The comparator is the first instance in both decks and the kit cells follow in the same order, so the mismatch draw is the same in both. A hand check at tt with seed 1 printed the same threshold shifts for the input pair, a bank capacitor, a trim buffer and the decision latch in both decks.

| Corner | Seed | untrimmed_mv | trimmed_mv | Code |
|---|---|---|---|---|
| tt | 1 | -3.69 | -1.15 | 34 |
| tt | 2 | -1.88 | -0.61 | 33 |
| tt | 3 | -3.64 | -1.25 | 34 |
| ss_cold | 1 | -3.34 | -0.07 | 36 |
| ss_cold | 2 | -2.03 | -0.42 | 34 |
| ss_hot | 1 | -3.78 | -0.46 | 35 |
| ss_hot | 2 | -2.08 | -1.00 | 33 |
| ff_hot | 1 | -4.61 | -1.05 | 34 |
| ff_hot | 2 | -1.93 | -0.12 | 33 |

These are hand runs with mismatch headers written like the sign-off tool's. `signoff sim signoff/dogwood.toml offset --corner tt` ran the row's 10 samples at tt: untrimmed from -4.86 to 6.67 mV (sigma 3.39 mV), trimmed from -1.25 to -0.46 mV. The other corners were not run through the tool. A binary search stops at the highest code whose trip point is still below zero, so the trimmed offset is normally negative and within one step of zero.

## Testbenches

| Bench | Kind | Prints | Time at tt |
|---|---|---|---|
| benches/comparator_delay.sp | deck | decision_ps, glitch_mv, power_uw | 8 s |
| benches/comparator_noise.sp | deck | noise_uv | 2 s |
| benches/trim.py | command | span_mv, step_max_mv, centre_mv, step_mean_mv | 3 min |
| benches/offset.py | command | untrimmed_mv, trimmed_mv, trim_code | 1.5 to 2 min a sample |

The trim bench finds all 64 trip points to 0.05 mV. It bisects codes 0 and 2^k over +-100 mV, predicts every other code from those bit weights, and bisects it within +-1.5 mV of the prediction; a code that lies outside its bracket is searched again over the whole range. Each round of the search is one batch ngspice run, and every decision is read while clkc is still high. Without the $SIGNOFF variables, both command benches fall back to a typical header that they write themselves, to `netlists/comparator.spice` and to the folder `build/trim` or `build/offset`.

The noise bench pins dp, dn, lp and ln through noiseless resistors. Once the comparator is drawn, these four nets must carry labels in the layout.
