#!/usr/bin/env python3
"""Comparator offset before and after the trim search"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.trim import (CENTRE, COMMON_MODE, BenchError, DecisionEngine, bisect_trips,
                          corner_setup, stdcell_library)

LIBRARY = ROOT / "build" / "cosim" / "offset_search.so"
PERIOD_NS = 3.0
STROBES = 45
SEARCH_LIMIT = 0.1
RESOLUTION = 0.05e-3


def progress(message):
    print(f"offset: {message}", file=sys.stderr, flush=True)


# Pure computations

def code_from_levels(levels, supply):
    """Return the trim code from the six trim pin voltages, t5 first; a level near mid-supply fails."""
    if len(levels) != 6:
        raise ValueError(f"expected six trim levels, got {len(levels)}")
    code = 0
    for level in levels:
        if 0.2 * supply <= level <= 0.8 * supply:
            raise BenchError(f"trim pin at {level:.3f} V is neither low nor high")
        code = 2 * code + (level > 0.8 * supply)
    return code


def parse_levels(text, names):
    """Return the final voltages printed as 'final NAME VALUE' lines, in the order of names."""
    found = dict(re.findall(r"(?m)^final (\w+) (\S+)\s*$", text))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no final level of {', '.join(missing)}")
    return [float(found[name]) for name in names]


# Shared circuit

# The mismatch draw of the comparator is kept equal in both runs: both decks include the same
# header (same seed and mismatch libraries), place the comparator as their first instance and
# then the same kit cells in the same order, and differ only in what drives the buffer inputs
# (the search's bridges or plain sources). Sources and XSPICE models draw no random numbers.
CIRCUIT = """\
xdut inp inn clkc outp outn t5 t4 t3 t2 t1 t0 vdd 0 comparator

* supplies
vdd vdd 0 {{vdd}}
vddaux vddaux 0 {{vdd}}

{clock}
xclock clkc clock vddaux 0 sg13g2_buf_4

* inputs through the DAC's source impedance
vp sourcep 0 dc {cm}
vn sourcen 0 dc {cm}
rp sourcep inp 100
rn sourcen inn 100
cp inp 0 1p
cn inn 0 1p

* decision held while the comparator resets, with a matching load on outn
xhold decision outp clkc vddaux 0 sg13g2_dlhq_1
xholdn decisionn outn clkc vddaux 0 sg13g2_dlhq_1

* strobe after the held decision, and power-down
vstrobe strobesource 0 pulse(0 {{vdd}} 2.45n 50p 50p 0.3n {period}n)
xstrobe strobe strobesource vddaux 0 sg13g2_buf_1
xpd pd pdsource vddaux 0 sg13g2_buf_1

* search outputs through kit buffers
xdone done donesource vddaux 0 sg13g2_buf_1
xshort short shortsource vddaux 0 sg13g2_buf_1
xtrim5 t5 trim5 vddaux 0 sg13g2_buf_1
xtrim4 t4 trim4 vddaux 0 sg13g2_buf_1
xtrim3 t3 trim3 vddaux 0 sg13g2_buf_1
xtrim2 t2 trim2 vddaux 0 sg13g2_buf_1
xtrim1 t1 trim1 vddaux 0 sg13g2_buf_1
xtrim0 t0 trim0 vddaux 0 sg13g2_buf_1

* loads
cloadp outp 0 20f
cloadn outn 0 20f
"""

SEARCH = """\
* power-down released before the first strobe, which the search ignores
vpd pdsource 0 pwl(0 {{vdd}} 1.2n {{vdd}} 1.25n 0)

* search logic
aadc [decision strobe pd] [ddecision dstrobe dpd] adcb
.model adcb adc_bridge(in_low={{vdd*0.3}} in_high={{vdd*0.7}} rise_delay=20p fall_delay=20p)
adut [ddecision dstrobe dpd] [ddone dshort dt5 dt4 dt3 dt2 dt1 dt0] search
.model search d_cosim simulation="{library}"
adac [ddone dshort dt5 dt4 dt3 dt2 dt1 dt0] [donesource shortsource trim5 trim4 trim3 trim2 trim1 trim0] dacb
.model dacb dac_bridge(out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p)
"""

SOURCES = """\
* fixed search outputs and idle strobe path
vpd pdsource 0 dc 0
vdone donesource 0 dc {{vdd}}
vshort shortsource 0 dc 0
vtrim5 trim5 0 dc 0
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
"""


SEARCH_CLOCK = "* comparator clock, one 1.7 ns decision per period\nvclock clock 0 pulse(0 {{vdd}} 0.45n 50p 50p 1.65n {period}n)"
TRIP_CLOCK = "* comparator clock, one long evaluation\nvclock clock 0 pulse(0 {{vdd}} 0.45n 50p 50p 4n 8n)"


def circuit(clock):
    return CIRCUIT.format(clock=clock.format(period=PERIOD_NS), period=PERIOD_NS, cm=COMMON_MODE)


class FixedCodeEngine(DecisionEngine):
    """Trip-point runs on the search run's circuit, with the search replaced by sources."""

    def circuit(self):
        return circuit(TRIP_CLOCK) + "\n" + SOURCES


# Search run

def search_deck(header, netlist, stop_ns):
    names = ["t5", "t4", "t3", "t2", "t1", "t0", "done"]
    lines = [
        "* comparator offset search",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcell_library()}",
        "",
        circuit(SEARCH_CLOCK),
        SEARCH.format(library=LIBRARY),
        ".option method=gear reltol=1e-4",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(names) + " decision strobe",
        f"tran 20p {stop_ns}n",
        "let last = length(time) - 1",
    ]
    for name in names:
        lines += [f"let level = v({name})[last]", f"echo final {name} $&level"]
    lines += [
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_search(folder, header, netlist, supply):
    if not LIBRARY.is_file():
        raise BenchError(f"missing {LIBRARY}; build it with make cosim")
    stop_ns = 2.45 + PERIOD_NS * (STROBES - 1) + 1.0
    deck = folder / "search.sp"
    log = folder / "search.log"
    deck.write_text(search_deck(header, netlist, stop_ns))
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"the search run exited with {done.returncode}, see {log}")
    if re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", text):
        raise BenchError(f"the search run reported an error, see {log}")
    levels = parse_levels(text, ["t5", "t4", "t3", "t2", "t1", "t0", "done"])
    if levels[-1] < 0.8 * supply:
        raise BenchError(f"cal_done is low ({levels[-1]:.3f} V) after {STROBES} strobes")
    return code_from_levels(levels[:6], supply)


def main():
    folder, header, netlist, supply = corner_setup("offset")
    corner = os.environ.get("SIGNOFF_CORNER") or "tt (hand run)"
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    progress(f"corner {corner}, seed {seed}, supply {supply} V, run folder {folder}")

    progress("running the search with the inputs shorted at 0.6 V")
    found = run_search(folder, header, netlist, supply)
    progress(f"search ended at code {found}")

    engine = FixedCodeEngine(folder, header, netlist, supply, stop_ns=2.0, name="trip")

    def decide(points):
        answers = engine.decide(points)
        progress(f"trip run {engine.runs}: {len(points)} points")
        return answers

    codes = sorted({CENTRE, found})
    trips, outside = bisect_trips(decide, {code: (-SEARCH_LIMIT, SEARCH_LIMIT) for code in codes}, RESOLUTION)
    if outside:
        raise BenchError(f"trip point of code {outside[0]} lies outside +-{SEARCH_LIMIT} V")
    print(f"untrimmed_mv = {trips[CENTRE] * 1e3:.4f}")
    print(f"trimmed_mv = {trips[found] * 1e3:.4f}")
    print(f"trim_code = {found}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as failure:
        print(f"offset: failed: {failure}", file=sys.stderr)
        sys.exit(1)
