# DAC race after the large steps

A decision starts its DAC step when the bit cell's bit line (bp or bn) crosses vdd/2. The step must bring the top-plate difference within 1/4 LSB (1.5625 mV) of its settled value before the next comparison stops listening to its input. The testbench benches/dac_race.sp measures that margin for the steps after the MSB, weight-32 and weight-16 decisions, and a version of netlists/cdac.spice with faster weight-64, 32 and 16 drivers was tried against it.

## Status

The driver change below is not in netlists/cdac.spice. It closed 180 to 320 ps of the race at every corner but left -10 ps at tt and -34 ps at ff_hot, and it adds about 0.7 pF of switched gate capacitance a DAC half, which the power row (at most 1.5 mW at tt) cannot be shown to absorb without a sine run. It also triples the load on the bit lines that drive the weight-64 to weight-16 switches, which slows the loop, and at ss it raised the residue after the weight-32 step in the conversion that follows an input step from about 8 mV to about 30 mV, for a cause not yet found. The race therefore stands in signoff/pending (``dac_race``), and this note records the attempt with its figures. The testbench is run by hand and not by the sign-off, because it guards a fix that is not built yet. It was written for the gate-delay timeout of commit e1be2e7, and with the period-referenced timer its first measured conversion must come after the timer has woken (about ten periods after pd falls).

## Testbench

The testbench holds the real bootstrap switches, the short, both DAC halves, the extracted comparator at trim code 32 and the sequencer (timing, loop, bit cells and register). The inputs come through 50 ohm, vref through 5 ohm and vmid through 50 ohm, as in the convert bench. clk, pd, speed, cal, cal_done and the trim inputs come through kit buffers, with cal held low and cal_done high. There is no offset search.

After a warm-up conversion, three DC conversions at 125 MS/s each put the comparison after one large step close to its threshold, on the side where a step still on its way gives the wrong decision.

| Conversion | Sampling edge | Differential input | Step under test | Comparison after it |
|---|---|---|---|---|
| warm-up | 4 ns | 0.3926 V | none | none |
| 1 | 12 ns | 0.3926 V | weight 64 (MSB decision) | bit 6 |
| 2 | 20 ns | 0.2023 V | weight 32 | bit 5 |
| 3 | 28 ns | 0.2935 V | weight 16 | bit 4 |

The deck runs four transients. Hold run n is the normal run up to the capture of the decision that starts step n, and from there holds the comparator clock low through an ideal switch, so the plates settle with no comparison on them. Each hold run holds one conversion only, because a held conversion ends on the timeout with another code, which changes the next conversion. The normal run then converts all three levels with the switch closed.

| Quantity | Definition |
|---|---|
| capture | st = v(bp) + v(bn) of the deciding cell crosses vdd/2 |
| settled value | plate difference v(topp) - v(topn) in the hold run 1.2 ns after the capture |
| settle time | last time, between capture and that read, that the hold run's plate difference leaves the band of 1.5625 mV around the settled value, counted from the capture |
| integration end | first time after the next rise of clkc that the mean of the comparator's dp and dn falls to 0.75 vdd, in the normal run |
| margin | (integration end - capture) in the normal run, less the settle time |

A step that never enters the band counts as leaving it at the read time. Each hold run checks that the next cell stays unstored until the read, so no bit forced by the timeout has moved the DAC.

### Why 0.75 vdd

The StrongARM integrates its input from the fire until the latch takes over, so an error early in integration counts about as much as one late in it. With the end taken where the mean of dp and dn reaches vdd/2, the first run at tt printed +38 ps for the MSB step and still decided bit 6 wrong.

A comparator-only probe places the end instead. It drives the extracted comparator from ideal sources at a residue of -4 mV, adds a wrong-signed error of 8 mV (twice the residue) and removes it at a swept time after the fire.

| Corner | Last removal that still decides right | Mean of dp and dn at 0.75 vdd | at vdd/2 |
|---|---|---|---|
| tt | 117 to 137 ps after the fire | 109 ps | 187 ps |
| ff_hot | 57 to 97 ps | 87 ps | 154 ps |

An error of twice the residue that lasts until the end, as defined, is therefore about what turns the decision. A margin of zero still leaves a decision at a residue of 1/2 LSB at risk, which is why the testbench also checks the decisions. The margin does not predict every decision within about 30 ps. At ff_hot after the change, the comparison after the weight-32 step was decided wrong at +20 ps, while the one after the weight-16 step was right at -25 ps. The error that is left early in the integration counts as well, and the band at the end does not measure it.

### Printed figures

| Figure | Meaning |
|---|---|
| race_msb_ps, race_w32_ps, race_w16_ps | margin of each step |
| race_min_ps | least of the three |
| settle_*_ps, integrate_*_ps | the two parts of each margin, from the capture |
| residue_*_mv | settled plate difference after each step, which is the residue that the next comparison sees |
| error_*_mv | plate difference at the integration end less the settled value |
| code_msb, code_w32, code_w16 | codes of the three conversions, read just before the next sampling edge |
| decisions_right | number of comparisons after the three steps whose bit has the sign of the residue (3 when all are right) |
| sampled_mv | plate difference 20 ps before the MSB capture of conversion 1 |
| same_capture_ps | largest difference of a capture time between the hold runs and the normal run, which must be near 0 |
| hold_quiet | 1 when no forced bit moved the DAC before a read |

### Running it

The testbench is not in signoff/dogwood.toml yet. To run it, make a configuration under build/ with the [spice] and [library] tables and the comparator's [[cell]] of signoff/dogwood.toml, the four locked corners of signoff/dogwood.limits.toml, and this bench:

```toml
[[bench]]
name = "dac_race"
deck = "benches/dac_race.sp"
minutes = 10
```

Then run it from the worktree root, for example `signoff sim build/dev/race.toml dac_race --corner ff_hot`.

## Driver change tried

In the tried version each weight's vss switch closes from the pair gate through its own inverter, as on the MSB, so the vmid pair opens before the vss switch closes. Weights 32 and 16 drove their vss switch straight from the bit line, which closed it while the pair was still on and pulled vmid down by 80 mV at ff_hot (cdac_settle probe with the drivers of commit e1be2e7). With the crowbar gone, the u side was the slow half of every step. Its vref PMOS sees only 0.8 V of gate drive and settled the bottom plate with a time constant of about 66 ps at tt, so the vref switches were doubled or tripled and their drivers widened.

| Device | Commit e1be2e7 | Tried | Reason |
|---|---|---|---|
| Xd6n | 4 um | 16 um | opens the 0.3 pF MSB pair gate sooner |
| Xe6p | 12 um | 24 um | closes the MSB vss switch sooner |
| Xu6n, Xv6p | 4 um, 12 um | 8 um, 32 um | fanout of about 4 into the last u stage |
| Xw6n | 48 um | 96 um | about 1.1 pF of switch gates |
| Xs6r | 192 um | 384 um | vref side of the MSB step |
| Xd5n | 3.9 um | 12 um | weight-32 pair gate, about 0.3 pF |
| Xe5n, Xe5p | none | 2 um, 6 um | new, drive Xs5g from dn5 |
| Xu5n | 5.2 um | 20 um | about 0.6 pF of pair and vref switch gates |
| Xs5r | 64 um | 192 um | 6 um a unit, vref side of the step |
| Xd4n | 2 um | 8 um | half of weight 32 |
| Xe4n, Xe4p | none | 1 um, 3 um | new, drive Xs4g from dn4 |
| Xu4n | 2.6 um | 12 um | half of weight 32 |
| Xs4r | 32 um | 96 um | half of weight 32 |

The tried change adds four devices to each DAC half, eight in the converter. Every other change is a width. The reset edges (Xd6p, Xw6p, Xd5p, Xu5p, Xd4p, Xu4p) were left as they are, so they would drive up to three times the gate load.

## Results

All figures come from `signoff sim` of a private configuration (build/dev/race.toml, as described above) at the four locked corners, on 2026-12-21, in a separate work tree with the netlists of commit e1be2e7 (gate-delay timeout, no arbiter). The testbench is the one in benches/dac_race.sp. The runs before the change used netlists/cdac.spice of commit e1be2e7, and the runs after it used the tried drivers of the table above, which were not committed to the repository.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| race_msb_ps, before | -57.8 | 117.5 | 53.6 | -75.3 |
| race_w32_ps, before | -314.4 | -224.2 | -291.1 | -289.0 |
| race_w16_ps, before | -253.4 | -185.0 | -212.3 | -233.4 |
| race_min_ps, before | -314.4 | -224.2 | -291.1 | -289.0 |
| decisions_right, before | 0 | 1 | 1 | 0 |
| codes, before | 194, 158, 178 | 184, 152, 184 | 184, 152, 184 | 192, 159, 177 |
| race_msb_ps, after | -3.3 | 196.1 | 138.2 | -34.4 |
| race_w32_ps, after | -10.1 | 104.6 | 28.3 | 19.7 |
| race_w16_ps, after | -3.9 | 136.7 | 86.0 | -25.2 |
| race_min_ps, after | -10.1 | 104.6 | 28.3 | -34.4 |
| decisions_right, after | 2 | 3 | 3 | 1 |
| codes, after | 190, 158, 174 | 184, 168, 184 | 184, 168, 184 | 192, 159, 175 |

The settle times after the change are 315, 271 and 299 ps at tt and 265, 171 and 248 ps at ff_hot (MSB, weight 32, weight 16), against 387, 614 and 571 ps and 318, 507 and 474 ps before. The integration ends 261 to 311 ps after the capture at tt and 190 to 231 ps at ff_hot. At tt and ff_hot the residues are -5.6, +3.2 and -5.1 mV and -4.9, +3.5 and -4.6 mV. At the ss corners the residues are larger (-27 to +30 mV), because the sampled difference differs from the input there (see Open issues), so the decisions check the race only weakly at ss.

The weight-32 step of benches/cdac_settle.sp (w32_settle_diff_ps, from the driver input edge):

| w32_settle_diff_ps | tt | ss_cold | ff_hot |
|---|---|---|---|
| before (build/signoff/race.sim.cdac_settle) | 591 | 695 | 492 |
| after | 318 | 455 | 213 |

The same runs gave msb_settle_diff_ps of 263, 301 and 232 ps after the change. One run of dac_race takes 4.1 to 6.0 CPU-minutes (249 s at ff_hot before the change, 362 s at ss_cold before it, 287 to 337 s after it), because it runs four transients of 15.5 to 35.9 ns.

## Failures met

### Integration end at vdd/2

The first cut took the integration end where the mean of dp and dn crosses vdd/2. At tt it printed +38 ps for the MSB step while bit 6 came out wrong, so a positive margin did not mean a right decision. The comparator integrates its input from the fire, and the probe above showed that an error of twice the residue only has to be gone 57 to 137 ps after the fire, long before vdd/2. The end is now taken at 0.75 vdd.

### One hold run for all three steps

The first cut held all three conversions in one hold run. A held conversion ends on the timeout with a forced code, so at ss_cold the captures of the next conversions moved by up to 77 ps against the normal run and their settled values by about 1 mV. Each step now has its own hold run, which is the normal run up to its capture, and same_capture_ps is 0.05 ps or less at every corner.

### Code of the last conversion read too early

The code of conversion 3 was read at 33.9 ns, before the register had loaded at the ss corners, so it showed the code of conversion 2. The normal run now ends at 35.9 ns and reads that code at 35.8 ns.

### ngspice variable names

`$&cap_$step` inside a foreach loop, and `$leave_msb`, do not expand in ngspice, because a variable name ends at the underscore. The control block is written out for each step, and the figures kept across runs use names without underscores.

### Other changes tried

These were tried at ff_hot in a copy of the cdac_settle testbench with probes on the driver nodes, and left out:

| Change | msb_settle_diff_ps at ff_hot |
|---|---|
| this change | 232 |
| MSB vref switch 576 um with a 128 um driver | 238 |
| 150 fF from ub6 to vref, to return the charge that the MSB takes from vref | 245 |
| vref decoupling 3 pF instead of 2 pF in each half | 265 |
| vref decoupling 1 pF in each half | 219 |

Once the drivers were fast, the MSB step was limited by vref, which dips by about 50 mV through its 5 ohm source and recovers with a time constant near 40 ps. Less decoupling helps in this testbench only because the testbench has no bond-wire inductance, so the decoupling was kept.

## Open issues

- race_min_ps is still negative at tt (-10 ps, weight 32) and at ff_hot (-34 ps, MSB), and the comparisons after the MSB and weight-32 steps at ff_hot and after the weight-32 step at tt are still decided wrong. The drivers alone do not close the race. A comparison held off after the large steps needs a signal from the DAC or the bit cells into the loop, which means a new port of the loop in sequencer.spice.
- At the ss corners the sampled difference falls short of the input: 368.6 mV at ss_cold and 377.1 mV at ss_hot for 392.6 mV, against 387.2 mV at tt, after a warm-up conversion at the same input. This was so before the change as well (366.2 mV at ss_cold).
- With the change, the residue after the weight-32 step of conversion 2 at the ss corners rose from +7.0 to +29.2 mV (ss_cold) and from +8.0 to +29.9 mV (ss_hot), while conversion 1 and the tt and ff_hot figures kept their residues. Conversion 2 follows a step of the input, so this looks like a sampling error after a large step. Two hand runs at ss_cold did not remove it: reset PMOS doubled with the gate load (Xw6p, Xu5p, Xu4p, and Xe5n, Xe4n) gave +30.1 mV, and first stages narrowed by a third to a half to lighten the bit lines gave +25.9 mV. The narrower first stages also moved the ff_hot margins to -25.5, -2.0 and -39.5 ps. The cause is not found, and the convert and sine rows at ss must be run before this change is relied on.
- The wider vref switches and drivers add an estimated 0.7 pF of switched gate capacitance to each half. Power was not simulated with this change, and the power, sine and convert rows must be rerun.
