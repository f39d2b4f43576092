# Comparator layout

The comparator and its trim array are drawn by layout/comparator.tcl from the kit's Magic device generators, and `make layout` writes build/layout/comparator.gds. The layout is 20.5 um wide and covers 795 um² (comparator.area_um2). You can redraw doc/plots/comparator_layout.png with `make layout-plot PYTHON_EXE=/opt/eda/bin/python3`.

## Floor plan

The core sits on the pair's axis. From the bottom it holds the tail, the input pair as a cross quad (xinp and xinn each split into two halves of two fingers, A B in the lower row and B A in the upper row), a substrate tie, the latch and output nmos row, a routing channel, the pmos row, the vdd tie and, over the tie, the lp and ln equalizer xelp. Each pmos stands over the nmos it works with, so the latch and output inverters join their drains and gates on one metal2 line each. The dp trim and load capacitors lie left of the core, between x = -3.4 and -6.1 um, and the dn ones right of it, as mirror images. They stand in three row pairs over the substrate tie. Each pair has one gate row, which a metal1 strap takes straight to a via stack on the spine at x = ±3.0 um, and the spine comes down on metal4 to the lowest gate row. Each upper finger stands over a lower one so that one poly contact serves both, and 11 contacts serve the 20 fingers of a side. From the bottom, the pairs hold the load capacitor under xc1p and xc0p, xc5p_a under xc5p_b, and xc4p under xc2p and xc3p. The load capacitor is drawn as xbkp_a with two fingers and xbkp_b with one on its own diffusion, because on the 0.51 um pitch of a three-finger device xc1p and xc0p would sit too close together to share two of its contacts; its fingers comb straight onto the vss rail. Each trim capacitor combs its source and drain to a metal1 bus beside its row, and where two capacitors share a row, the inner one's bus runs over the outer one's comb. The buses leave the block outwards to six metal2 landings at x = -6.75 to -9.0 um, outside the latch tie's vss strap at x = -6.2 um. The trim drivers lie under the substrate tie, nmos over pmos, and each trim line runs on its own metal3 track from its driver to its landing.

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

These are the sums of all capacitances to each node in build/signoff/comparator/netlists/comparator.spice, from `signoff run -j 4 signoff/comparator.toml` on 2026-12-20 (the layout of this note with the wide trim fingers and the 0.27 um unit, capacitance only).

| Node | Extracted (fF) | Largest parts (fF) |
|---|---|---|
| dp | 11.13 | 3.34 to vss, 1.36 to clkc, 1.25 to tail, 1.20 to dn, 0.81 to t5b |
| dn | 11.21 | 3.39 to vss, 1.36 to clkc, 1.31 to tail, 1.20 to dp, 0.81 to t5d |
| lp | 6.97 | 2.05 to ln, 1.67 to vdd, 1.23 to clkc |
| ln | 7.01 | 2.05 to lp, 1.67 to vdd, 1.33 to clkc |

About 4.1 fF of dp comes from the capacitor block, measured by extracting the layout with the block's gate rows cut from the spine. The three gate rows hold 3.7 fF (1.35 fF on the xc5p row, 1.30 fF on the xc4p row and 1.05 fF on the load row), and the three via stacks with the spine below the pair hold the other 0.4 fF. Half of the gate rows' share is coupling to the trim lines, mostly between the gates and the source and drain contacts beside them (0.76 fF to t5b, 0.38 fF to t4b and 0.2 fF or less to each of the others), and the rest lies over the substrate. The routing to the pair, latch and resets adds about 7.1 fF.

The block extracts alike on both sides (4.09 fF), so the remaining differences come from the core and its crossings. ln's metal3 step lies under the clkc line on metal4, which gives ln 0.1 fF more to clkc than lp, and dn keeps 0.06 fF more to the tail and 0.05 fF more to vss than dp.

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
| Trim bench: extracted trim_span 15.8 mV at ss_cold against at least 24 | 0.15 um trim and load fingers, each with its own contact, put 13.8 fF of the 21.3 fF of wiring on dp and dn, and the units were sized for a 2 fF wire | wide fingers (11.1 fF of wiring) and a 0.27 um unit, 26.6 mV at ss_cold |
| LVS, wide trim fingers: two nmos gates on a net of their own at (5.275, 2.45) | xbkn_b and xc0n stand apart from the rest of the lowest gate row, and the generator's metal1 gate bar joins only a device's own fingers | each gate row's metal1 strap runs from xbkp_b's finger to the spine |
| Magic and KLayout, wide trim fingers: Metal2 and Metal3 spacing (M2.b, M3.b) at (2.7, 10.13) | dn's top via stack at x = 3.0 um, with its 0.4 um middle pads, 0.2 um from xinp_b's gate via on the inp track at x = 2.5 um (dp's stack passed, as the matching via on its side sits on the inn track, 0.45 um higher) | buses drawn 0.35 um past the contacts at a 0.4 um pitch, which lowers the top gate row to y = 9.455 um |

The KLayout deck found no error in the first GDS that Magic passed.

## Trim against the drawn nodes

The first drawn trim array copied the schematic's units, 0.15 um fingers of 0.2 um length, and reached only 15.8 mV at ss_cold on the extracted netlist (at least 24 mV is required). Each narrow finger brought its own poly contact and device, and the 97 fingers of a side put about 13.8 fF of the 21.3 fF of wiring on dp and dn. The array is now drawn as few wide fingers (1.08 um for bits 5 to 2, one finger each for bits 1 and 0, three 1.7 um fingers for the load), which takes the wiring to 11.1 fF a node and the extracted netlist from about 240 to 86 devices. The unit grew from 0.15 to 0.27 um, sized on the schematic with 12 fF of estimated wiring (0.25 um gave 26.6 mV at ss_cold and 0.28 um gave 28.6 mV there) and then checked on the extraction. With 0.28 um the extracted step from code 31 to 32 at ff_hot was 1.95 mV, so the unit went down to 0.27 um to keep the step under the 1.9 mV that the revised plan aims at.

The larger trim and the drawn wiring slow the comparator. comparator_delay on the extracted comparator (`signoff sim -j 2 signoff/dogwood.toml sequencer_timing comparator_delay`, 2026-12-20) gives 57 fF on each integration node against 35 fF on the schematic of commit 569ed6e, 20 mV decided in 622 ps at ss_cold (482 ps before), a regeneration time constant of 134 ps there (118 ps) and 11.2 fF of input capacitance a side (8.4 fF). The loop cycle for a 20 mV residue is 827 ps at tt and 1248 ps at ss_cold (713 and 1061 ps before).

## Status

Figures from `signoff run -j 4 signoff/comparator.toml` on 2026-12-20:

| Check | Result |
|---|---|
| drc | pass, no error in the kit's KLayout deck |
| lvs | pass, 49 devices and 13 ports match |
| pex | pass, capacitance only |
| faults | tests/faults/comparator_pair_gates_swapped.patch fails lvs as planted |
| spec | trim_span met, 26.6 mV at ss_cold against at least 24 mV |

The trim bench (`benches/trim.py --span`) bisects the trip points of codes 0, 31, 32 and 63 on the extracted netlist. The centre lies midway between codes 31 and 32, and the span is the smaller reach from the centre to codes 0 and 63. The trip points are in build/signoff/comparator/spec/trim/CORNER/command.log.

| Corner | Code 0 (mV) | Code 31 (mV) | Code 32 (mV) | Code 63 (mV) | Span (mV) |
|---|---|---|---|---|---|
| tt | -41.63 | -1.44 | -0.02 | 40.11 | 40.8 |
| ss_cold | -27.22 | -1.10 | -0.12 | 26.00 | 26.6 |
| ss_hot | -37.08 | -1.49 | -0.12 | 35.47 | 36.3 |
| ff_hot | -57.59 | -1.83 | 0.07 | 55.83 | 56.7 |

The converter's trim bench sweeps all 64 codes on the same extracted comparator (`signoff sim -j 4 signoff/dogwood.toml trim`, 2026-12-20). It gives a largest step of 1.43, 0.98, 1.38 and 1.90 mV (tt, ss_cold, ss_hot, ff_hot) against at most 2 mV, and centres of -0.74, -0.60, -0.81 and -0.88 mV.
