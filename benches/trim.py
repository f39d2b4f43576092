#!/usr/bin/env python3
"""Comparator trim sweep"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = 64
CENTRE = 32
SPAN_CODES = (0, CENTRE - 1, CENTRE, CODES - 1)
COMMON_MODE = 0.6
SEARCH_LIMIT = 0.1
BRACKET = 1.5e-3
RESOLUTION = 0.05e-3


class BenchError(RuntimeError):
    pass


def progress(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


# Corner files

def fallback_header(folder):
    """Write the typical-corner model lines used when the bench runs by hand."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    path = folder / "header.spice"
    path.write_text("\n".join([
        "* typical corner for hand runs",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerRES.lib res_typ",
        ".param vdd=1.2",
        "",
    ]))
    return path


def corner_setup(name):
    """Return the run folder, header, netlist and supply of this run."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    header = Path(header) if header else fallback_header(folder)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    netlist = Path(netlist) if netlist else ROOT / "netlists" / "comparator.spice"
    supply = float(os.environ.get("SIGNOFF_VDD") or 1.2)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing input file {path}")

    # Give a hand run the kit's start-up file, which loads the device models
    if not os.environ.get("SPICE_USERINIT_DIR") and not (folder / ".spiceinit").is_file():
        os.environ.setdefault("PDK", "ihp-sg13g2")
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        (folder / ".spiceinit").write_text(kit.read_text())
    return folder, header, netlist, supply


def stdcell_library():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise BenchError(f"missing kit cell library {path}")
    return path


# Pure computations

def code_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(6)]


def trim_figures(trips):
    """Return (span, largest step) of a list of 64 trip points, in the unit of the list.

    The span is the smaller reach from the centre, where the centre is midway between
    codes 31 and 32: min(V(63) - Vc, Vc - V(0)).
    """
    if len(trips) != CODES:
        raise ValueError(f"expected {CODES} trip points, got {len(trips)}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in trips):
        raise ValueError("trip points must be finite numbers")
    step = max(abs(high - low) for low, high in zip(trips, trips[1:]))
    return span_figure(dict(enumerate(trips))), step


def span_figure(trips):
    """Return the span of a mapping from trim code to trip point, from codes 0, 31, 32 and 63."""
    missing = [code for code in SPAN_CODES if code not in trips]
    if missing:
        raise ValueError(f"span needs the trip point of code {missing[0]}")
    values = [trips[code] for code in SPAN_CODES]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError("trip points must be finite numbers")
    centre = (trips[CENTRE - 1] + trips[CENTRE]) / 2
    return min(trips[CODES - 1] - centre, centre - trips[0])


def bisect_trips(decide, intervals, resolution, rounds=40):
    """Bisect the trip point of every key at once.

    intervals maps each key to its (low, high) search bounds. decide(points) takes a list of
    (key, input) pairs and returns one boolean per pair, true when the comparator calls the
    input above its trip point; each call is one round for all keys. Returns the trip points
    and the keys whose trip point lies outside their bounds.
    """
    bounds = {key: tuple(pair) for key, pair in intervals.items()}
    if not bounds:
        raise ValueError("no keys to search")
    if not resolution > 0 or any(not high > low for low, high in bounds.values()):
        raise ValueError("the search needs low < high and a positive resolution")
    current = {key: list(pair) for key, pair in bounds.items()}
    for _ in range(rounds):
        if all(high - low <= resolution for low, high in current.values()):
            break
        points = [(key, sum(current[key]) / 2) for key in current]
        for (key, middle), above in zip(points, checked(decide, points)):
            current[key][1 if above else 0] = middle
    else:
        raise BenchError("the search did not converge")

    # Confirm the bounds that a search never moved away from
    edges = [(key, low) for key, (low, high) in bounds.items() if current[key][0] == low]
    edges += [(key, high) for key, (low, high) in bounds.items() if current[key][1] == high]
    outside = set()
    if edges:
        for (key, bound), above in zip(edges, checked(decide, edges)):
            if above == (bound == bounds[key][0]):
                outside.add(key)
    trips = {key: sum(pair) / 2 for key, pair in current.items() if key not in outside}
    return trips, sorted(outside)


def predict_trips(measured):
    """Predict the trip point of every code from codes 0 and 2^k, one bit at a time."""
    weights = [measured[1 << bit] - measured[0] for bit in range(6)]
    return [measured[0] + sum(weight for weight, bit in zip(weights, code_bits(code)) if bit)
            for code in range(CODES)]


def search_all_codes(decide, limit, bracket, resolution):
    """Return the 64 trip points: bit codes over the whole range, the rest near a prediction."""
    anchors = [0] + [1 << bit for bit in range(6)]
    measured, outside = bisect_trips(decide, {code: (-limit, limit) for code in anchors}, resolution)
    if outside:
        raise BenchError(f"trip point of code {outside[0]} lies outside +-{limit}")
    guesses = predict_trips(measured)
    others = {code: (guesses[code] - bracket, guesses[code] + bracket)
              for code in range(CODES) if code not in measured}
    found, missed = bisect_trips(decide, others, resolution)
    measured.update(found)
    if missed:
        found, outside = bisect_trips(decide, {code: (-limit, limit) for code in missed}, resolution)
        if outside:
            raise BenchError(f"trip point of code {outside[0]} lies outside +-{limit}")
        measured.update(found)
    return [measured[code] for code in range(CODES)]


def checked(decide, points):
    answers = list(decide(points))
    if len(answers) != len(points):
        raise BenchError("the decision list does not match the points asked")
    return answers


def parse_decisions(text, count, supply):
    """Return the decisions printed as 'decision INDEX OUTPUTS CLOCK' lines, in index order.

    OUTPUTS is v(outp) - v(outn) at the end of the run and CLOCK is v(clkc) then, which must
    still be high: a comparator in reset has no decision to read.
    """
    found = {}
    for index, value, clock in re.findall(r"(?m)^decision (\d+) (\S+) (\S+)\s*$", text):
        number, level = float(value), float(clock)
        if not math.isfinite(number):
            raise BenchError(f"decision {index} is not a number: {value}")
        if not level > 0.8 * supply:
            raise BenchError(f"decision {index} was read with clkc at {level:.3f} V")
        found[int(index)] = number
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise BenchError(f"{len(missing)} of {count} decisions missing, first {missing[0]}")
    return [found[index] > 0 for index in range(count)]


# Simulation

FIXTURE = """\
* supply and clock
vdd vdd 0 {{vdd}}
vclock clock 0 pulse(0 {{vdd}} 0.15n 50p 50p 4n 8n)
xclock clkc clock vdd 0 sg13g2_buf_4

* inputs through the DAC's source impedance
vp sourcep 0 dc {cm}
vn sourcen 0 dc {cm}
rp sourcep inp 100
rn sourcen inn 100
cp inp 0 1p
cn inn 0 1p

* trim inputs through kit buffers, as in the converter
{trim_sources}

* output loads
cloadp outp 0 20f
cloadn outn 0 20f
"""


def run_ngspice(deck, path):
    """Write a deck to path, run it in batch in its folder and return the log; an exit status or error line fails."""
    log = path.with_suffix(".log")
    path.write_text(deck)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}, see {log}")
    trouble = re.search(r"(?im)^.*(timestep too small|^\s*error\b|^\s*fatal\b|simulation\(s\) aborted"
                        r"|no such command|undefined parameter|unable to open).*$", text)
    if trouble:
        raise BenchError(f"ngspice reported '{trouble[0].strip()}', see {log}")
    return text


class DecisionEngine:
    """Runs the comparator once per point in a batch ngspice run."""

    def __init__(self, folder, header, netlist, supply, stop_ns=1.6, name="trip"):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.supply, self.stop_ns, self.name = supply, stop_ns, name
        self.runs = 0

    def circuit(self):
        sources = []
        for bit in range(5, -1, -1):
            sources.append(f"vtrim{bit} trim{bit} 0 dc 0")
        for bit in range(5, -1, -1):
            sources.append(f"xtrim{bit} t{bit} trim{bit} vdd 0 sg13g2_buf_1")
        fixture = FIXTURE.format(cm=COMMON_MODE, trim_sources="\n".join(sources))
        return "\n".join([
            "xdut inp inn clkc outp outn t5 t4 t3 t2 t1 t0 vdd 0 comparator",
            "",
            fixture,
        ])

    def deck(self, points):
        lines = [
            f"* comparator {self.name} points",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {stdcell_library()}",
            "",
            self.circuit(),
            ".option method=gear reltol=1e-4",
            "",
            ".control",
            "set num_threads=1",
            "save outp outn clkc",
        ]
        for index, (code, difference) in enumerate(points):
            lines.append(f"* point {index}")
            for bit, level in enumerate(code_bits(code)):
                lines.append(f"alter vtrim{bit} dc = {level * self.supply:.6g}")
            lines.append(f"alter vp dc = {COMMON_MODE + difference / 2:.9g}")
            lines.append(f"alter vn dc = {COMMON_MODE - difference / 2:.9g}")
            lines.append(f"tran 10p {self.stop_ns}n")
            lines.append("let last = length(v(outp)) - 1")
            lines.append("let difference = v(outp)[last] - v(outn)[last]")
            lines.append("let clock = v(clkc)[last]")
            lines.append(f"echo decision {index} $&difference $&clock")
            lines.append("destroy all")
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def decide(self, points):
        self.runs += 1
        text = run_ngspice(self.deck(points), self.folder / f"{self.name}_{self.runs:02d}.sp")
        return parse_decisions(text, len(points), self.supply)


def span_only(decide):
    """Print the span alone, from the four codes that set it."""
    found, outside = bisect_trips(decide, {code: (-SEARCH_LIMIT, SEARCH_LIMIT) for code in SPAN_CODES},
                                  RESOLUTION)
    if outside:
        raise BenchError(f"trip point of code {outside[0]} lies outside +-{SEARCH_LIMIT}")
    millivolts = {code: value * 1e3 for code, value in found.items()}
    progress("trip points of codes 0, 31, 32 and 63 (mV): "
             + " ".join(f"{millivolts[code]:7.2f}" for code in SPAN_CODES))
    print(f"span_mv = {span_figure(millivolts):.4f}")


def main():
    folder, header, netlist, supply = corner_setup("trim")
    corner = os.environ.get("SIGNOFF_CORNER") or "tt (hand run)"
    progress(f"corner {corner}, supply {supply} V, run folder {folder}")
    engine = DecisionEngine(folder, header, netlist, supply)

    def decide(points):
        answers = engine.decide(points)
        progress(f"run {engine.runs}: {len(points)} points")
        return answers

    # Measure only the span where every code costs too much, as on an extracted netlist
    if "--span" in sys.argv[1:]:
        span_only(decide)
        return

    trips = search_all_codes(decide, SEARCH_LIMIT, BRACKET, RESOLUTION)
    millivolts = [trip * 1e3 for trip in trips]
    for code in range(0, CODES, 8):
        row = " ".join(f"{value:7.2f}" for value in millivolts[code:code + 8])
        progress(f"trip points from code {code:2d} (mV): {row}")
    span, step = trim_figures(millivolts)
    centre = (millivolts[CENTRE - 1] + millivolts[CENTRE]) / 2
    print(f"span_mv = {span:.4f}")
    print(f"step_max_mv = {step:.4f}")
    print(f"centre_mv = {centre:.4f}")
    print(f"step_mean_mv = {(millivolts[-1] - millivolts[0]) / (CODES - 1):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as failure:
        print(f"trim: failed: {failure}", file=sys.stderr)
        sys.exit(1)
