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

RESULTS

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
