# Comparator layout

The comparator and its trim array are drawn by layout/comparator.tcl from the kit's Magic device generators, and `make layout` writes build/layout/comparator.gds. The layout is 46.5 um wide and covers 1804 um² (comparator.area_um2). You can redraw doc/plots/comparator_layout.png with `make layout-plot PYTHON_EXE=/opt/eda/bin/python3`.

## Floor plan

The core sits on the pair's axis. From the bottom it holds the tail, the input pair as a cross quad (xinp and xinn each split into two halves of two fingers, A B in the lower row and B A in the upper row), a substrate tie, the latch and output nmos row, a routing channel, the pmos row, the vdd tie and, over the tie, the lp and ln equalizer xelp. Each pmos stands over the nmos it works with, so the latch and output inverters join their drains and gates on one metal2 line each. The dp trim and load capacitors lie left of the core and the dn ones right of it, as mirror images. Each capacitor row pair shares one gate strap, so a poly contact serves two fingers. The trim drivers lie under the substrate tie, nmos over pmos, and each trim line runs on its own metal3 track to its capacitors.

Metal1 and metal2 stay inside the rows, metal3 runs across the channels, and metal4 carries clkc up the axis and dp and dn up the two spines at x = ±3.0 um. Both equalizers sit on the axis, xedp in the pmos row and xelp over the vdd tie, so each of dp, dn, lp and ln reaches its equalizer by mirrored wiring.

Two pairs of nodes have to cross the axis, and a mirror image cannot cross itself, so the crossings are arranged to leave each node of a pair with the same neighbours.

- lp and ln run on two channel tracks and swap them at the axis. Each takes the lower track on its own side and the upper track on the other, so both lie next to the clock track for the same length. lp crosses on metal2, and ln steps up on metal3.
- Over the cross quad, dp and dn leave for their spines on the same track. dp steps down beside the quad to the lower track, and dn stays on the upper one, so the step on dp balances the longer drain comb on dn.

If you move a device or a track near the axis, keep both halves mirrored and check the extracted node capacitances below before you run the trim bench.

| Port | Layer | Place |
|---|---|---|
| vss, vdd | metal1 | substrate tie at y = 0, vdd tie over the pmos row (the drivers' vdd tie joins it on metal2 at both ends) |
| clkc, inp, inn | metal3 | clock track in the latch channel, gate tracks between the pair rows |
| outp, outn | metal2 | drain lines of the output inverters |
| t5 to t0 | metal2 | gate lines of the trim drivers |
| dp, dn, lp, ln | metal3 | reset track and lower latch track (internal nodes probed by the noise bench) |

Metal4 text is read back on no layer, so keep every label on metal3 or below.

## Extracted node capacitance

These are the sums of all capacitances to each node in build/signoff/comparator/netlists/comparator.spice, from `signoff run -j 2 signoff/comparator.toml` on 2026-12-20 (the layout of this note, capacitance only).

| Node | Extracted (fF) | Largest parts (fF) |
|---|---|---|
| dp | 21.27 | 9.65 to vss, 2.93 to t5b, 1.46 to t4b, 1.34 to clkc |
| dn | 21.34 | 9.70 to vss, 2.91 to t5d, 1.47 to t4d, 1.34 to clkc |
| lp | 6.97 | 2.05 to ln, 1.67 to vdd, 1.23 to clkc |
| ln | 7.01 | 2.05 to lp, 1.66 to vdd, 1.33 to clkc |

About 13.8 fF of dp comes from the capacitor block alone, measured by extracting the layout with the block's strap cut from the spine. Each 0.15 um finger carries its own dogbone poly contact and metal1 pad next to its source and drain contacts, about 0.14 fF a finger over the 97 fingers of a side. The routing to the pair, latch and resets adds about 7.5 fF.

The remaining differences come from the crossings. ln's metal3 step lies under the clkc line on metal4, which gives ln 0.1 fF more to clkc than lp, and dn keeps 0.05 fF more to the tail than dp.

## Failures and fixes

| Symptom | Cause | Fix |
|---|---|---|
| Magic: Metal2 spacing (M2.b) next to the upper pair row's gate vias | a gate via placed 0.28 um from a source/drain via stub | gate vias sit on the middle column, or 1.1 um out beyond the outer column |
| Magic: nFET spacing to tap (pSD.j) under the tail | tail diffusion 0.31 um from the tie | tail raised to 0.75 um above the rail |
| Magic: pFET spacing to tap (pSD.i) and Activ spacing under the vdd tie | tie 0.45 um above the widest pmos contact | tie moved to 0.75 um |
| Magic: minimum area of metal2, metal3 and metal4 (M2.d, M3.d, M4.d) | via stacks with pads of one via only | middle pads of a stack drawn 0.4 um square, no unused metal4 pad |
| Magic: Metal1 run-length spacing (M1.e) | the 0.5 um vss rail 0.18 um from the lowest capacitor bus | capacitor rows raised by 0.07 um |
| LVS: clkc, dp and dn shorted to vss | metal4 text is read back on no layer, so Magic put those labels on the substrate | ports labelled on metal3 at most |
| LVS: clkc and vss still shorted | the capacitor gate straps were drawn with the wrong sign and ran across the whole layout | each strap runs from the block's own outer edge to its spine |
| LVS: a device reaches the rest of its net only through the substrate | the output pull-downs' sources ran to the substrate tie under the latch, which had no metal path to the vss rail | two metal2 straps join that tie to the vss rail at its ends |
| LVS: the schematic holds ideal elements (xwdp, xwdn, xwlp, xwln) | signoff refuses the estimated wire loads in netlists/comparator.spice | the wire loads are no longer in the schematic, since the extracted netlist carries the drawn wiring |
| Trim bench: extracted centre between codes 31 and 32 at -10.5 to -15.8 mV, against 0.03 mV in the schematic | xelp sat off the axis at x = 7.0 um, ln ran next to the clock track and lp did not (2.6 against 0.8 fF to clkc), and dn crossed the quad on a different track from dp | xelp moved onto the axis over the vdd tie, lp and ln swap tracks at the axis, dp and dn leave the quad on the same track |
| KLayout: Metal2 spacing (M2.b) at (0.61, 20.025) | lp's crossing via 0.16 um from xedp's gate via on the clock track | xedp's gate vias moved out to x = ±0.9 um |

The KLayout deck found no error in the first GDS that Magic passed.

## Status

Figures from `signoff run -j 2 signoff/comparator.toml` on 2026-12-20:

| Check | Result |
|---|---|
| drc | pass, no error in the kit's KLayout deck |
| lvs | pass, 49 devices and 13 ports match |
| pex | pass, capacitance only, 159.0 fF of wiring |
| faults | tests/faults/comparator_pair_gates_swapped.patch fails lvs as planted |
| spec | trim_span missed, 15.8 mV at ss_cold against at least 24 mV |

The trim bench (`benches/trim.py --span`) bisects the trip points of codes 0, 31, 32 and 63 on the extracted netlist. The centre lies midway between codes 31 and 32, and the span is the smaller reach from the centre to codes 0 and 63. The trip points are in build/signoff/comparator/spec/trim/CORNER/command.log.

| Corner | Code 0 (mV) | Code 31 (mV) | Code 32 (mV) | Code 63 (mV) | Centre (mV) | Span (mV) |
|---|---|---|---|---|---|---|
| tt | -25.95 | -1.20 | -0.22 | 24.49 | -0.71 | 25.2 |
| ss_cold | -16.48 | -0.90 | -0.27 | 15.26 | -0.59 | 15.8 |
| ss_hot | -22.58 | -1.25 | -0.37 | 20.97 | -0.81 | 21.8 |
| ff_hot | -36.01 | -1.49 | -0.17 | 34.30 | -0.83 | 35.1 |

The span falls short at ss_cold and ss_hot because the extracted dp and dn each carry about 21 fF of fixed capacitance that the schematic does not hold. Shorter routing won back about 0.6 fF a node, when the spines moved in from x = ±6.6 um and the reset track moved away from the clock track, but the capacitor fingers alone hold about 13.8 fF, so the span cannot reach 24 mV by wiring. The load bank and the trim units have to be resized against the extracted nodes. That waits until the converter benches simulate the extracted comparator, because on the schematic the converter's trim_step row already sits at its 2 mV limit at ff_hot.
