# dogwood-lane

dogwood-lane is one channel of a 32-way time-interleaved receiver ADC on IHP SG13G2: an 8-bit asynchronous SAR converter at 125 MS/s (or 62.5 MS/s, chosen by the speed pin) built from sg13_lv devices. A bootstrapped switch on each side samples the input onto the top plates of a binary cap_cmim DAC. Merged-capacitor switching about the 0.4 V midpoint keeps the comparator's common mode near 0.6 V. A StrongARM comparator carries a 6-bit differential trim of switched MOS capacitors on its integration nodes, and at every wake-up a binary search with seven votes a bit finds the trim code that cancels the channel's own comparator offset. Custom dynamic gates sequence the bits without a fast clock, and a timeout started at the falling clock edge, lengthened by the speed pin at 62.5 MS/s, forces the remaining bits so that every code completes before the next sampling edge. A forced code sets the pending bit to 1 and every bit below it to 0, so it lies in the middle of the interval still open.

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
| vref, vmid | input | 0.8 V reference and its 0.4 V midpoint, decoupled inside the IP |
| clk | input | 125 or 62.5 MHz, 50 % duty, the rising edge is the sampling instant |
| speed | input | 1 for 125 MS/s, 0 for 62.5 MS/s |
| pd | input | power-down, active high, every node is driven while it is high |
| code7 to code0 | output | offset binary, 0 for -0.8 V differential, stable from the rise of ready until the next conversion completes |
| ready | output | rises after the register has loaded, falls at the next rising clk edge, only in conversions whose sampling edge saw cal_done high |
| cal_done | output | low in power-down and during the offset search |

## Blocks

Each block is one hand-written subcircuit in netlists/, with the reason for each size beside the device. The top level netlists/dogwood.spice places them with the offset search, which runs in ngspice through d_cosim with Verilator and drives its outputs through kit buffers.

| Cell | Contents |
|---|---|
| bootstrap | bootstrapped NMOS sampling switch (24 um) with a 490 fF boost capacitor and a cascoded gate pull-down, one per side |
| short | top-plate short boosted from vmid plus vdd, and the two power-down clamps of the top plates |
| cdac | one side: binary cap_cmim array (weights 64 to 1 of a 15.9 fF unit, no dummy, common-centroid order), bottom-plate switches to vref, vmid and vss with their drivers, vref and vmid decoupling |
| comparator | StrongARM latch with an NMOS input pair, the 6-bit differential trim of switched MOS capacitors on both integration nodes, output inverters, drawn in Magic by layout/comparator.tcl |
| bitcell, arm | static bit cell with a capture stack on a shared footer (8 placed), and the stage that arms the next cell from the bit lines of the cell above (7 placed) |
| loop | comparator clock loop: valid detection, firing gate and clock driver, three gates each way |
| timing | clock gating in power-down, conversion and permission latches, timeout chain, calibration hold of the short, register load window, track control, strobe |
| register | code register that forms forced codes, cal_done sampled per conversion, ready |

## Calibration

At wake-up the first conversion samples the input, so both top plates carry its common mode. From the end of that conversion until the search raises cal_done, the sampling switches stay open and the short stays closed, and each conversion stops once the comparator has decided its MSB. The plates therefore settle over whole periods, every vote sees equal plates, and the DAC's MSB step has most of a period to settle through the short before the next vote. When cal_short falls, the short opens first and tracking starts. ready rises only in conversions whose sampling edge saw cal_done high, and first in the second such conversion, because a slow last vote can leave the first one little tracking time.

## Results

Every converter figure below is from the schematic: the comparator is drawn and extracted in its own configuration, but the converter benches still simulate its schematic. The figures come from the CI run of commit 569ed6e on 2026-12-20 (`.ci/run` on a clean clone, green in 83 minutes on 8 cores, SIGNOFF OPEN for both configurations). The model figures do not exist yet. Rows still open are listed with their reasons in signoff/pending.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| sndr_low (9/128 fs, 125 MS/s) | at least 43 dB | 28.7 | no figure | no figure | 27.1 | schematic, CI run, open |
| sndr_high (63/128 fs, 125 MS/s) | at least 40 dB | 28.4 | no figure | 25.5 | 27.8 | schematic, CI run, open |
| range, from sine_low | 0.998 to 1.003 | 0.9900 | | | 0.9835 | schematic, CI run, open |
| range, from dac_gain | 0.998 to 1.003 | | 0.9940 | | 0.9917 | schematic, hand run, open |
| power (125 MS/s) | at most 1.5 mW | 1.24 | | | | schematic, CI run, met |
| forced_fraction, sine_low | reported | 1.00 | | | 0.00 | schematic, CI run |
| convert_tt (62.5 / 125 MS/s) | at most 2 LSB | 1 / 2 | | | | schematic, CI run, met |
| convert (62.5 / 125 MS/s) | at most 2 LSB | 1 / 2 | 1 / 15 | 1 / 19 | 16 / 16 | schematic, CI run, open |
| convert_mismatch, project row (3 seeds, tt, 125 MS/s) | at most 2 LSB | 2, 2, 2 | | | | schematic, CI run, met |
| wake (62.5 / 125 MS/s) | at most 1000 ns | | 709 (largest) | | 355 (least) | schematic, CI run, met |
| ready_margin, project row (least over both speeds) | at least 100 ps | | | | 111 | schematic, CI run, met |
| trim_span | at least 24 mV | 43.8 | 27.8 | 38.6 | 60.8 | schematic, CI run, met |
| trim_span, drawn comparator | at least 24 mV | 25.2 | 15.8 | 21.8 | 35.1 | extracted layout, CI run, open |
| trim_step | at most 2 mV | 1.48 | 0.97 | 1.34 | 2.00 | schematic, CI run, met |
| offset_trimmed (10 seeds a corner) | within 2.3 mV | | | | | schematic, CI run, met, -1.29 to -0.02 over all corners |
| offset_untrimmed (10 seeds a corner) | reported | | | | | schematic, CI run, -6.2 to 7.1 over all corners |
| standby | at most 10 uA | | | | 6.67 | schematic, CI run, met |
| stress, project row | at most 1.65 V | | | | 1.557 | schematic, CI run, met |
| comparator DRC, LVS, extraction, planted layout fault | clean, match, caught | pass | | | | extracted layout, CI run |
| model_agreement, interleave_spurs, search rows | | | | | | not built |

"No figure" means the measurement refused the record: a code output was still between the rails 50 ps after a ready. The convert records hold at least 111 ps of margin, but the sine records show the fault at ss_cold and ss_hot, and the tt sine records printed margins of only 98 ps (sine_low) and 25 ps (sine_high), so the margin depends on the codes. Every conversion is forced by the timeout at tt and at the ss corners. At ff_hot every conversion ends on its own by 4.37 ns and the SNDR is still 27.1 dB, because the comparator fires about 110 ps after a bit line rises while a weight-32 DAC step needs about 400 ps to settle (doc/notes/cdac-step-settling.md).

![Spectrum of the sine_low record at tt](doc/plots/spectrum_tt.png)

The spectrum is still the first cut's sine_low record at tt (CI run of commit 76c635a), because `make spectrum` was not rerun on the reworked converter.

Block figures from the two block benches that the sign-off runs at every corner, as stretch rows that gate nothing (CI run of commit 569ed6e). The other block benches are hand runs and are not run by the sign-off, because no row uses them.

| Bench | Figure | Budget | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| comparator_delay | decision for 1 mV (ps) | 500 at ss | 460 | 750 | 706 | 357 |
| comparator_delay | decision for 20 mV (ps) | 275 at ss | 337 | 482 | 477 | 272 |
| comparator_delay | regeneration time constant (ps) | 75 at ss | 47 | 118 | 88 | 32 |
| comparator_delay | integration node (fF) | 20 | 35.3 | 34.2 | 33.7 | 36.3 |
| comparator_delay | input capacitance, clock low (fF) | 8.6 | 8.44 | 8.32 | 8.30 | 8.52 |
| comparator_noise | input noise, .noise estimate (uV rms), hand run before the wire loads were dropped | 500 | 264 | 212 | 295 | 324 |
| sequencer_timing | MSB stored after clk (ns) | 0.6 | 0.71 | 1.07 | 1.06 | 0.54 |
| sequencer_timing | cycle for a 20 mV residue (ps) | 675 | 713 | 1061 | 1064 | 551 |
| sequencer_timing | loop gates (ps) | 400 at ss_hot | 375 | 588 | 595 | 273 |
| sequencer_timing | timeout at 125 MS/s (ns) | 5.9 | 4.82 | 5.15 | 5.24 | 4.65 |
| sequencer_timing | tracking window at 125 MS/s (ns) | 1.8 | 2.61 | 1.95 | 1.85 | 2.94 |
| dac_gain | tracking time constant (ps), hand run | | | 376 | | 296 |

The comparator and the loop miss their budgets at the ss corners, so only four decisions fit before the timeout there and six at tt. doc/notes/ records each design failure with its cause and fix, and doc/notes/crossed-corners.md the block benches at the crossed corners.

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

The sine run alone takes about 48 minutes of one core.

Run the project's own tests (the measurements and the search logic's leakage):

```
make test
```

Run the whole sign-off, as CI does (well over an hour on 8 cores):

```
make signoff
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
