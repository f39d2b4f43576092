# dogwood-lane

dogwood-lane is one channel of a 32-way time-interleaved receiver ADC on IHP SG13G2: an 8-bit asynchronous SAR converter at 125 MS/s (or 62.5 MS/s, chosen by the speed pin) built from sg13_lv devices. A bootstrapped switch on each side samples the input onto the top plates of a binary cap_cmim DAC. Merged-capacitor switching about the 0.4 V midpoint keeps the comparator's common mode near 0.6 V. A StrongARM comparator carries a 6-bit differential trim of switched MOS capacitors on its integration nodes, and at every wake-up a binary search with seven votes a bit finds the trim code that cancels the channel's own comparator offset. Custom dynamic gates sequence the bits without a fast clock, and a timeout set by the speed pin forces the remaining bits so that every code completes before the next sampling edge.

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

| Cell | Contents | Transistors |
|---|---|---|
| bootstrap | bootstrapped NMOS sampling switch (24 um) with a 490 fF boost capacitor and a cascoded gate pull-down, one per side | 14 |
| short | top-plate short boosted from vmid plus vdd, and the two power-down clamps of the top plates | 13 |
| cdac | one side: binary cap_cmim array (weights 64 to 1 of a 15.9 fF unit, no dummy, common-centroid order), bottom-plate switches to vref, vmid and vss with their drivers, vref and vmid decoupling | 62 |
| comparator | StrongARM latch with an NMOS input pair, the 6-bit differential trim of switched MOS capacitors on both integration nodes, output inverters | 49 |
| bitcell, arm | dynamic bit cell (8 placed) and the stage that arms the next cell while the comparator is in reset (7 placed) | 12, 5 |
| loop | comparator clock loop with valid detection and the DAC settling delay | 20 |
| timing | clock gate, track control, timeout started at the falling clock edge and selected by speed, calibration delay, end of conversion | 82 |
| register | code register, cal_done sampled per conversion, ready | 64 |

The whole converter holds 543 transistors, including the kit buffers of the search and the kit cells inside the timing and register cells. That is above the 450 the plan allows for simulation time, and it is listed in signoff/pending.

## Results

Every figure below is from the schematic (no block is drawn yet) and from the CI run of commit 76c635a on 2026-12-19 (`.ci/run` on a clean clone, 77 minutes on 8 cores), unless the last column names another run. The model figures do not exist yet. Rows still open are listed with their reasons in signoff/pending.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| sndr_low (9/128 fs, 125 MS/s) | at least 43 dB | 36.5 | no figure | no figure | 43.1 | open |
| sndr_high (63/128 fs, 125 MS/s) | at least 40 dB | 37.0 | no tone | no figure | 42.6 | open |
| trim_span | at least 24 mV | 40.1 | 25.4 | 35.4 | 56.0 | met |
| trim_step | at most 2 mV | 1.34 | 0.88 | 1.22 | 1.83 | met |
| offset_trimmed (10 seeds a corner) | within 2.3 mV | -1.25 to -0.46 | -1.05 to -0.07 | -1.15 to -0.07 | -1.44 to -0.12 | met |
| offset_untrimmed (40 seeds) | reported | | | | | -5.8 to 7.0 mV |
| wake (62.5 / 125 MS/s) | at most 1000 ns | 676 / 340 | 681 / 342 | 680 / no figure | 674 / 339 | open |
| convert_tt (62.5 / 125 MS/s) | at most 2 LSB | 1 / 1 | | | | met |
| convert (62.5 / 125 MS/s) | at most 2 LSB | 1 / 1 | 3 / 127 | 4 / no figure | 1 / 2 | open |
| power (125 MS/s) | at most 1.5 mW | 0.91 | | | | met |
| standby (with 0.10 uA of Liberty leakage) | at most 10 uA | | | | 1.90 | met |
| range, project row | 0.998 to 1.003 | 1.0020 | no figure | no figure | 0.9958 | open |
| standby_plates, project rows | at most 50 mV | | | | 1.1 and 0.4 mV | met |
| stress, project row | at most 1.65 V | | | | 1.558 | met |
| model_agreement, interleave_spurs, search rows | | | | | | not built |

"No figure" means the post-processing refused the record: at the slow corners the code register was still moving 50 ps after ready rose, which the interface forbids. At ss_cold the 63/128 record holds no tone at all.

![Spectrum of the sine_low record at tt](doc/plots/spectrum_tt.png)

The spectrum is the sine_low record at tt from the same CI run. Its error is dominated by codes whose last two decisions were forced by the timeout.

Block figures from hand runs of the block benches (one bench at one corner, schematic):

| Bench | Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| comparator_delay | decision for 1 mV (ps) | 524 | 842 | 799 | 398 |
| comparator_noise | input noise, .noise estimate (uV rms) | 267 | 216 | 304 | 341 |
| bootstrap_ron | largest Ron, 0.2 to 1.0 V (ohm) | 51 | 74 | | |
| cdac_settle (DAC of commit 76c635a) | MSB step, plate difference to 1.6 mV (ps) | 345 | | | |
| sequencer loop in the whole converter | time a decision (ps) | 730 to 980 | | | |

These figures miss their plan budgets (decision 300 ps, Ron 60 ohm, MSB settling 250 ps at ss_hot, 600 ps a decision), which is why the slow corners lose decisions. doc/notes/ records each design failure with its cause and fix.


## Using the design

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its Verilator co-simulation script (vlnggen), Verilator, Yosys, Python 3 with the packages in requirements.txt (numpy, scipy, matplotlib, pytest), and the `signoff` tool. `signoff` is the project's sign-off: it runs the benches at the corners and mismatch samples of the specification and judges every figure. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every failing item is listed in signoff/pending.

Run the converter on a full-scale sine at the typical corner and plot its spectrum into doc/plots/spectrum_tt.png:

```
make spectrum
```

Run the project's own tests (the measurements and the search logic's leakage):

```
make test
```

Run the whole sign-off, as CI does:

```
make signoff
```

`.ci/run` installs the Python packages, builds the co-simulation library from the SystemVerilog source, runs `signoff run` on every configuration in signoff/, runs `make test` and prints signoff/pending with its own duration.

## Repository

| Folder | Contents |
|---|---|
| netlists/ | one hand-written subcircuit per block, and the top level dogwood.spice |
| rtl/ | the offset search in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks and the Python measurements that read their records |
| model/ | spectrum, SNDR and record measurements (the behavioural model will live here) |
| flow/ | the search logic's Liberty leakage |
| signoff/ | dogwood.toml, the locked limits it includes, and pending |
| tests/ | pytest cases, planted faults (tests/faults/) |
| doc/ | design review table, design failure notes, plots |
