# dogwood-lane

dogwood-lane is one channel of a 32-way time-interleaved receiver ADC on IHP SG13G2: an 8-bit asynchronous SAR converter at 125 MS/s (or 62.5 MS/s, chosen by the speed pin) built from sg13_lv devices. A bootstrapped switch on each side samples the input onto the top plates of a binary cap_cmim DAC. Merged-capacitor switching about the 0.4 V midpoint keeps the comparator's common mode near 0.6 V. A StrongARM comparator carries a 6-bit differential trim of switched MOS capacitors on its integration nodes, and at every wake-up a binary search with seven votes a bit finds the trim code that cancels the channel's own comparator offset. Custom dynamic gates sequence the bits without a fast clock. A timer takes the timeout from the clock period (about 5.6 ns at 125 MS/s and 11 ns at 62.5 MS/s), an arbiter decides between that timeout and a decision in flight, and the granted timeout forces the remaining bits, so every code completes before the next sampling edge and no decision is cut off half way. A forced code sets the pending bit to 1 and every bit below it to 0, so it lies in the middle of the interval still open.

```
 vinp ─50Ω─┬─[bootstrap]─┬─ topp ─┬───────────────┐
           │             │ [cdac P]│ [short, boosted]├─[comparator + trim]─ outp/outn ─┐
 vinn ─50Ω─┴─[bootstrap]─┴─ topn ─┴───────────────┘        ▲ trim[5:0]              │
                           [cdac N]  ▲ bottom-plate drive    │                       ▼
 clk ─[timing: track, timeout, calibration delay]──[bit cells, comparator loop]──[register]─ code[7:0], ready
 speed, pd ─┘                                                         │ strobe, code7
                                            [offset search (SystemVerilog)] ◄──┘ ── trim, cal_short, cal_done
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | input | 1.6 V peak-to-peak differential full scale at a 0.6 V common mode, each side 0.2 to 1.0 V, from 50 ohm |
| vref, vmid | input | 0.8 V reference from 5 ohm and its 0.4 V midpoint from 50 ohm, decoupled inside the IP; every figure below was measured with these source impedances, and a reference with a higher one droops more during the DAC steps |
| clk | input | 125 or 62.5 MHz, 50 % duty, the rising edge is the sampling instant |
| speed | input | 1 for 125 MS/s, 0 for 62.5 MS/s |
| pd | input | power-down, active high, every node is driven while it is high; the only reset of the offset search, so hold it high while vdd ramps and release it once vdd is within its range; the search starts at the release |
| code7 to code0 | output | offset binary, 0 for -0.8 V differential, stable from the rise of ready until the next conversion completes |
| ready | output | rises after the register has loaded and every code output is at a rail, stands at its rail at least 100 ps before the next rising clk edge (row ready_in_period, met over the convert staircase; an open case at ss_hot stands in signoff/pending as decision_at_grant) and falls at that edge, only in conversions whose sampling edge saw cal_done high |
| cal_done | output | low in power-down and during the offset search |

## Blocks

Each block is one hand-written subcircuit in netlists/, with the reason for each size beside the device. The top level netlists/dogwood.spice places them with the offset search, which runs in ngspice through d_cosim with Verilator and drives its outputs through kit buffers.

| Cell | Contents |
|---|---|
| bootstrap | bootstrapped NMOS sampling switch (24 um) with a 490 fF boost capacitor and a cascoded gate pull-down, one per side |
| short | top-plate short boosted from vmid plus vdd, and the two power-down clamps of the top plates |
| cdac | one side: binary cap_cmim array (weights 64 to 1 of a 15.9 fF unit, no dummy, common-centroid order), bottom-plate switches to vref, vmid and vss with their drivers (on weights 64 to 16 one vmid switch gated by a NOR of the two bit lines), vref and vmid decoupling |
| comparator | StrongARM latch with an NMOS input pair, the 6-bit differential trim of switched MOS capacitors on both integration nodes, output inverters, drawn in Magic by layout/comparator.tcl |
| bitcell, arm | static bit cell with a capture stack on a shared footer (8 placed), and the stage that arms the next cell from the bit lines of the cell above (7 placed) |
| loop | comparator clock loop: valid detection, firing gate and clock driver, three gates each way, the capture footer that a granted timeout turns off, and the clamps that hold the comparator outputs low from two gates after the grant to the next sampling edge |
| timer | two MIM capacitors used in turn, each charged by a current for a whole period and discharged by 1.56 times that current from the next rising edge, so the timeout is a fixed fraction of the period, with a bias from a kit resistor that is off in power-down |
| timing | clock gating in power-down, conversion and permission latches, the arbiter between the timeout and the loop's decision, end of conversion, calibration hold of the short, register load window, track control, strobe once every code output is at a rail |
| register | code register that forms forced codes, completion detection on every code output, cal_done sampled per conversion, ready |

## Calibration

pd is the only reset of the offset search. Hold it high while vdd ramps and release it only once the supply is within 1.08 to 1.32 V. If the supply ramps with pd low, the search's flip-flops power up in any state, and cal_done can rise with a trim code that no search found, so the channel would flag codes with its offset untrimmed. The search starts when pd falls.

The calibration hold starts with the first register load after a tracking phase, so normally the first conversion samples the input and both top plates carry its common mode. That first tracking phase does not always sample. After a release at ss_hot, and at tt after one just before a falling clk edge, it comes before the boost capacitors of the sampling switches have charged, and a release late in the low half of clk leaves it too short at any corner. The hold then starts before any tracking phase has sampled, or after one too short to settle, and the search votes on plates well below the input's common mode (0.003 V at ss_hot and 0.341 V at ss_cold in the wake_trim runs of 2026-12-23 that missed the row) and finds a wrong trim code. This fault stands open in signoff/pending as wake_offset (doc/notes/frontend-bootstrap-first-track.md). From the end of that conversion until the search raises cal_done, the sampling switches stay open and the short stays closed, and each conversion stops once the comparator has decided its MSB. The plates therefore settle over whole periods, every vote sees equal plates, and the DAC's MSB step has most of a period to settle through the short before the next vote. When cal_short falls, the short opens first and tracking starts. ready rises only in conversions whose sampling edge saw cal_done high, and first in the second such conversion, because a slow last vote can leave the first one little tracking time.

## Results

Every converter bench simulates the comparator as drawn and extracted, with the other blocks from their schematics. The figures come from the clean-clone CI run of commit c163ede on 2026-12-22 (62 min 53 s on 8 cores, SIGNOFF PASS for comparator.toml, SIGNOFF OPEN for dogwood.toml), unless the source column says otherwise. The sine benches start the channel already trimmed (trim code 32, cal_done raised by the bench three periods after release), without the wake-up and search that the convert bench shows at every corner. At ss_hot the first sample after release is lost, because the boost capacitors of the sampling switches have not charged by the first tracking phase, and the first conversion ends only at the timer's first request, 68 ns after release; the sine_low record there then holds only 127 of its 128 conversions (doc/notes/frontend-bootstrap-first-track.md). The offset search loses that sample too, as the Calibration section explains. The model figures do not exist yet. doc/notes/ci-time.md gives the cost of each run.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status | Source |
|---|---|---|---|---|---|---|---|
| sndr_low (9/128 fs, 125 MS/s) | at least 43 dB | 39.0 | 22.9 | record refused, 127 ready pulses in a record that needs 128 | 41.2 | open | extracted comparator, CI run of c163ede |
| sndr_high (63/128 fs, 125 MS/s) | at least 40 dB | 37.8 | 23.2 | record refused, a ready 50 ps after the next sampling edge | 40.6 | open | extracted comparator, CI run of c163ede |
| range, from sine_low | 0.998 to 1.003 | 0.9929 | 0.9567 | | 0.9928 | open | extracted comparator, CI run of c163ede |
| power (125 MS/s) | at most 1.5 mW | 1.390 | | | | met | extracted comparator, CI run of c163ede |
| forced_fraction, sine_low | reported | 0.99 | 1.00 | | 0.00 | | extracted comparator, CI run of c163ede |
| convert_tt (62.5 / 125 MS/s) | at most 2 LSB | 1 / 2 | | | | met | extracted comparator, CI run of c163ede |
| convert (62.5 / 125 MS/s) | at most 2 LSB | 1 / 2 | 1 / 16 | 1 / 16 | 1.1 / 1.1 | open | extracted comparator, CI run of c163ede |
| convert_mismatch, project row (3 seeds, tt, 125 MS/s) | at most 2 LSB | 2, 2, 2 | | | | met | extracted comparator, CI run of c163ede |
| wake (62.5 / 125 MS/s) | at most 1000 ns | 709 / 356 | 712 / 397 | 712 / 421 | 709 / 356 | met | extracted comparator, CI run of c163ede |
| ready_margin, project row (62.5 / 125 MS/s) | at least 100 ps | 395 / 395 | 616 / 617 | 649 / 608 | 274 / 292 | met | extracted comparator, CI run of c163ede |
| ready_in_period, project row (62.5 / 125 MS/s) | at least 100 ps | 6821 / 1177 | 3983 / 548 | 3980 / 157 | 7140 / 1991 | met | extracted comparator, CI run of c163ede |
| still_at_load, project row (62.5 / 125 MS/s) | no conversion | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | met | extracted comparator, CI run of c163ede; the third mismatch sample at tt, which no row reads, gave 1 |
| ready_sweep, project row | at least 100 ps | 388 | 475 | 739 | 278 | met | extracted comparator, CI run of c163ede |
| timeout, later capacitor (125 MS/s) | 5.5 to 5.85 ns | 5.60 | 5.78 | 5.836 | 5.78 | met | extracted comparator, CI run of c163ede |
| timeout, earlier capacitor (125 MS/s) | 5.5 to 5.85 ns | 5.55 | 5.68 | 5.71 | 5.75 | met | extracted comparator, CI run of c163ede |
| timeout, 3 mismatch samples at tt (later / earlier) | 5.5 to 5.85 ns | 5.75, 5.62, 5.54 / 5.71, 5.54, 5.51 | | | | met | extracted comparator, CI run of c163ede |
| tracking (125 MS/s) | at least 1.8 ns | 2.18 | 1.89 | 1.83 | 2.06 | met | extracted comparator, CI run of c163ede |
| trim_span | at least 24 mV | 40.8 | 26.6 | 36.3 | 56.7 | met | extracted comparator, CI run of c163ede |
| trim_step | at most 2 mV | 1.43 | 0.98 | 1.38 | 1.90 | met | extracted comparator, CI run of c163ede |
| offset_trimmed (10 seeds a corner) | within 2.3 mV | | | | | met, -1.98 to -0.02 over all corners | extracted comparator, CI run of c163ede |
| wake_offset, project row (samples 1, 2 at 62.5 / 125 MS/s; the sign-off runs 125 MS/s) | within 2.3 mV | -0.71, -0.07 / -0.71, -0.07 | -0.22, 25.76 / 27.81, 25.76 | -0.37, -0.07 / 38.01, -0.07 | -1.15, 0.42 / -1.15, 0.42 | open | extracted comparator, `signoff sim` runs of 2026-12-23; the search votes on plates well below the common mode after some releases, and the convert bench's own search ends at trim code 63 at ss_cold |
| standby | at most 10 uA | | | | 9.36 | met | extracted comparator, CI run of c163ede |
| stress, project row | at most 1.65 V | | | | 1.557 | met | schematic bootstrap, CI run of c163ede |
| comparator DRC, LVS, extraction, trim_span, planted layout fault | clean, match, at least 24 mV, caught | pass | | | | SIGNOFF PASS | drawn and extracted comparator, CI run of c163ede |
| model_agreement, interleave_spurs | | | | | | not built | model not built |
| search_bench, search_reset, search_routed, search_hold_slow, search_hold_fast | | | | | | not built | the search logic has no bench, reset test or flow yet |
| search_setup_slow, search_setup_fast | | | | | | expected to fail | the RTL passes the vote (code7) through its adder and the trim-bit multiplexer before any flip-flop, a path expected to be longer than the time by which code7 settles before strobe, until the vote is registered first or strobe comes later; no flow has run |

The convert staircase holds the centres of codes 40 and 216 as its tenth and eleventh levels, which put a residue of about 8 LSB before the bit-5 decision on the side that an unsettled weight-32 step turns. The vmid switches of weights 64 to 16 open from a NOR of their bit lines, which settles the large steps in 200 to 300 ps at tt, and both codes read within 1 LSB at tt and ff_hot. At tt every conversion at 125 MS/s is still forced at bit 0, and the staircase reads at most 2 LSB high. The comparison after the MSB step still fires about 100 ps before that step has settled to 1/4 LSB, which stands in signoff/pending as dac_race (doc/notes/cdac-race.md). At the ss corners six decisions fit before the timeout, and codes 40 and 216 still read 16 LSB off there. The timer holds the timeout inside its window at the four corners and in the three mismatch samples, with 14 ps to spare at ss_hot.

The loop holds both comparator outputs low from two gates after the timeout's grant to the next sampling edge, so a decision that regenerates after that reaches no capture stack. The convert staircase's last eight levels alternate the centres of codes 32 and 224, which at the ss corners put the bit-3 decision next to the grant. With the netlists before the clamps, bit 3's bit line rose while the register loaded in 5 of its conversions at ss_cold and 125 MS/s (still_at_load); with them, none does at any corner. late_captures, printed without a row, counts the conversions whose decision came in the 0.2 ns between the grant and the clamps; in the nominal runs each of those captures finished before the register's load window opened. Two cases remain open. In the sine_high record at ss_hot a decision that started just before the grant was cut part way by the clamps, bit 3's bit line stood at 0.49 V through the load window, and ready fell back and rose again 50 ps after the next sampling edge; in the third mismatch sample of convert at tt one conversion moved a bit line while the register loaded. Both stand in signoff/pending as decision_at_grant (doc/notes/timing-decision-after-grant.md). The completion detector waits longer after a falling code output than after a rising one, which is why ready stands at its rail only 157 ps before the next sampling edge at ss_hot.

![Spectrum of the sine_low record at ff_hot](doc/plots/spectrum_ff_hot.png)

The spectrum is the sine_low record at ff_hot of the CI run of commit dc1d709. `make spectrum` runs the same bench at tt and writes doc/plots/spectrum_tt.png.

Block figures from the two block benches that the sign-off runs at every corner, with the extracted comparator (CI run of commit c163ede). The plan budgets are stretch rows that gate nothing, except the timeout and tracking, which are project rows. The other block benches are hand runs and are not run by the sign-off, because no row uses them.

| Bench | Figure | Budget | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| comparator_delay | decision for 1 mV (ps) | 700 | 574 | 920 | 865 | 443 |
| comparator_delay | decision for 20 mV (ps) | 490 at ss_cold | 435 | 622 | 598 | 347 |
| comparator_delay | regeneration time constant (ps) | 75 | 54 | 134 | 103 | 36 |
| comparator_delay | integration node (fF) | 36 | 57.1 | 56.0 | 55.5 | 58.0 |
| comparator_delay | input capacitance, clock low (fF) | 8.6 | 11.17 | 11.07 | 11.07 | 11.24 |
| sequencer_timing | MSB stored after clk (ns) | 0.65 | 0.84 | 1.27 | 1.25 | 0.63 |
| sequencer_timing | cycle for a 20 mV residue (ps) | 667 | 853 | 1286 | 1265 | 648 |
| sequencer_timing | loop part of the cycle (ps) | 320 | 416 | 652 | 652 | 297 |
| sequencer_timing | timeout, later and earlier capacitor (ns) | 5.5 to 5.85 | 5.60, 5.55 | 5.78, 5.68 | 5.84, 5.71 | 5.78, 5.75 |
| sequencer_timing | tracking window at 125 MS/s (ns) | 1.8 | 2.18 | 1.89 | 1.83 | 2.06 |

The comparator and the loop miss their budgets at the ss corners, so six decisions fit before the timeout there in the convert runs and seven at tt. doc/notes/ records each design failure with its cause and fix, and doc/notes/crossed-corners.md the block benches at the crossed corners.

## Comparator layout

The comparator and its trim array are drawn by layout/comparator.tcl from the kit's Magic device generators, and `make layout` writes build/layout/comparator.gds. The input pair is a cross quad, and the trim arrays, the fixed loads and the latch pairs mirror each other about the pair's axis. signoff/comparator.toml judges the drawn block alone: DRC, LVS, capacitance extraction, the trim_span row on the extracted netlist and a planted layout fault. doc/notes/comparator-layout.md gives the floor plan, the extracted node capacitances and the trim points.

![Comparator layout](doc/plots/comparator_layout.png)

Every bench of signoff/dogwood.toml simulates the same extracted comparator (86 devices, 11.1 fF of wiring on each integration node, 795 um²). The trim capacitors are drawn as few wide fingers, because each narrow finger brought its own contact to dp and dn. The extracted comparator is slower than its schematic was, because the larger trim and the wiring put 57 fF on each integration node.

## Using the design

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its Verilator co-simulation script (vlnggen), Verilator, Magic, KLayout, Yosys, Icarus Verilog, Python 3 with its venv module, and the `signoff` tool. `signoff` is the project's sign-off: it runs the benches at the corners and mismatch samples of the specification and judges every figure. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending.

Every make target that runs Python first builds a virtual environment in build/venv from requirements.txt (numpy, scipy, matplotlib, pytest), so a fresh clone needs no Python packages of its own.

Run the converter on a full-scale sine at the typical corner and plot its spectrum into doc/plots/spectrum_tt.png:

```
make spectrum
```

The sine run at tt alone took 26 minutes of one core in the CI run of commit c163ede.

Run the project's own tests (the measurements and the search logic's leakage):

```
make test
```

Run the whole sign-off, as CI does (the whole CI run of commit 790c208 took 82 minutes on 8 cores, doc/notes/ci-time.md):

```
make signoff
```

Wake the converter with two mismatch samples at every corner and at both speeds, and report the offset that the search leaves (16 runs of the wake_trim bench, 11.7 to 19.4 minutes of one core each in the `signoff sim` runs of 2026-12-23 that the results table gives). The sign-off runs the wake_offset row at 125 MS/s only, because the eight runs at 62.5 MS/s would take CI past its 120 minutes:

```
make wake-sweep
```

Run each block's shortest bench at the crossed corners of benches/crossed.toml (outside the sign-off):

```
make crossed
```

`.ci/run` installs what it needs, runs `make all` (the virtual environment, the co-simulation library built from the SystemVerilog source and the comparator's GDS), `make signoff` on every configuration in signoff/, `make test`, and prints signoff/pending with its own duration.

## Repository

| Folder | Contents |
|---|---|
| netlists/ | one hand-written subcircuit per block, and the top level dogwood.spice |
| rtl/ | the offset search in SystemVerilog and its d_cosim wrapper |
| layout/ | the comparator's Magic script and the script that plots it |
| benches/ | ngspice decks, the Python measurements that read their records, and the crossed corners (crossed.toml) |
| model/ | spectrum, SNDR and record measurements (the behavioural model will live here) |
| flow/ | the search logic's Liberty leakage |
| signoff/ | dogwood.toml and comparator.toml, the locked limits they include, and pending |
| tests/ | pytest cases, planted faults (tests/faults/) |
| doc/ | design review table, design failure notes, plots |
