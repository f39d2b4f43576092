#!/usr/bin/env python3
"""Offset trimmed at wake-up"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.offset import code_from_levels
from benches.trim import BenchError, corner_setup, run_ngspice, stdcell_library

LIBRARY = ROOT / "build" / "cosim" / "offset_search.so"
LEAVES = ("bootstrap", "short", "cdac", "comparator", "bitcell", "arm", "loop", "timer", "timing", "register")
COMMON_MODE = 0.6
SEARCH_LIMIT = 0.1
RESOLUTION = 0.05e-3
TRIM_NAMES = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
LOOP = "xdut.xchannel.xsequence"


def progress(message):
    print(f"wake_trim: {message}", file=sys.stderr, flush=True)


# Pure computations

def release_time(speed, release):
    """Return (period, release) in ns: 2 ns after the third rising clk edge, or 0.2 ns before the falling edge after it."""
    period = 16.0 - 8.0 * speed
    if release == "rise":
        return period, 2.5 * period + 2.0
    if release == "fall":
        return period, 3.0 * period - 0.2
    raise BenchError(f"release must be rise or fall, not {release!r}")


def release_of_sample(seed):
    """Return rise for the odd samples of a row and for a run without a seed, fall for the even samples."""
    if not seed:
        return "rise"
    try:
        number = int(seed)
    except ValueError:
        raise BenchError(f"the seed {seed!r} is not a whole number") from None
    if number < 1:
        raise BenchError(f"the seed {number} is not a sample's")
    return ("rise", "fall")[(number - 1) % 2]


def read_table(text, names):
    """Return the columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the wake record is empty")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"the wake record has no column {missing[0]}")
    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise BenchError(f"line {number} of the wake record has {len(words)} fields, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"line {number} of the wake record is not numeric") from None
        if not all(map(math.isfinite, values)):
            raise BenchError(f"line {number} of the wake record holds a value that is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    return columns


def rising_edges(times, values, level):
    """Return the times at which values cross level upwards, interpolated."""
    edges = []
    for index in range(1, len(values)):
        low, high = values[index - 1], values[index]
        if low < level <= high:
            start, end = times[index - 1], times[index]
            edges.append(start + (end - start) * (level - low) / (high - low))
    return edges


def window_mean(times, values, start, end):
    """Return the time average of a piecewise-linear record between start and end."""
    if not end > start:
        raise BenchError("the search window is empty")
    if start < times[0] or end > times[-1]:
        raise BenchError("the search window lies outside the record")
    area = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], end)
        if right <= left:
            continue
        span = times[index] - times[index - 1]

        def at(moment):
            return values[index - 1] + (values[index] - values[index - 1]) * (moment - times[index - 1]) / span

        area += (at(left) + at(right)) / 2 * (right - left)
    return area / (end - start)


def search_figures(columns, supply, release_s):
    """Return (trim code, plates' common mode during the search, cal_done rise after release in s)."""
    times = columns["time"]
    done = [moment for moment in rising_edges(times, columns["cal_done"], 0.5 * supply) if moment > release_s]
    if not done:
        raise BenchError("cal_done never rose after the release")
    strobes = [moment for moment in rising_edges(times, columns["strobe"], 0.5 * supply) if release_s < moment < done[0]]
    if len(strobes) < 2:
        raise BenchError(f"only {len(strobes)} strobes came before cal_done")

    # Average the plates from the first vote, the second strobe, to the rise of cal_done
    middle = [(p + n) / 2 for p, n in zip(columns["topp"], columns["topn"])]
    common_mode = window_mean(times, middle, strobes[1], done[0])

    # Read the trim code after cal_done has risen
    levels = [columns[name][-1] for name in TRIM_NAMES]
    if columns["cal_done"][-1] < 0.8 * supply:
        raise BenchError(f"cal_done fell back to {columns['cal_done'][-1]:.3f} V")
    return code_from_levels(levels, supply), common_mode, done[0] - release_s


# Circuit

def converter_text(folder, netlist):
    """Write the levels above the leaf cells into the run folder and return the lines that include them."""
    lines = [f".include {netlist}"]
    search = (ROOT / "netlists" / "search.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "search.spice").write_text(search)
    top = []
    for line in (ROOT / "netlists" / "dogwood.spice").read_text().splitlines():
        included = re.match(r"(?i)^\s*\.include\s+(\S+)\.spice\s*$", line)
        if included and included[1] in LEAVES:
            continue
        if included and included[1] == "search":
            line = f".include {folder / 'search.spice'}"
        elif included:
            line = f".include {ROOT / 'netlists' / (included[1] + '.spice')}"
        top.append(line)
    (folder / "dogwood_top.spice").write_text("\n".join(top) + "\n")
    lines.append(f".include {folder / 'dogwood_top.spice'}")
    lines.append(f".include {stdcell_library()}")
    return "\n".join(lines)


BENCH = """\
.param speed={speed}
.param period={period}n
.param release={release}n

* supplies, reference through 5 ohm and midpoint through 50 ohm
vvdd vdd 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}
vvref vref_source 0 0.8
rvref vref_source vref 5
vvmid vmid_source 0 0.4
rvmid vmid_source vmid 50

* clock, power-down and speed through kit buffers with 50 ps edges
vclk clk_source 0 pulse(0 {{vdd}} {{period/2}} 50p 50p {{period/2 - 50p}} {{period}})
xclk clk clk_source vdd_bench 0 sg13g2_buf_1
{pd_source}
xpd pd pd_source vdd_bench 0 sg13g2_buf_1
vspeed speed_source 0 {{vdd*speed}}
xspeed speed_pin speed_source vdd_bench 0 sg13g2_buf_1

* inputs through 50 ohm at the common mode
vinp sinp 0 {cm}
vinn sinn 0 {cm}
rinp sinp vinp 50
rinn sinn vinn 50

* converter, every output loaded with 10 fF
xdut vdd 0 vinp vinn vref vmid clk speed_pin pd code7 code6 code5 code4 code3 code2 code1 code0 ready cal_done dogwood
cready ready 0 10f
ccal cal_done 0 10f
c7 code7 0 10f
c6 code6 0 10f
c5 code5 0 10f
c4 code4 0 10f
c3 code3 0 10f
c2 code2 0 10f
c1 code1 0 10f
c0 code0 0 10f
"""


def bench_text(speed, period, release, pd_source):
    return BENCH.format(speed=speed, period=period, release=release, pd_source=pd_source, cm=COMMON_MODE)


def wake_deck(header, converter, speed, period, release, stop, supply):
    names = ["pd", "cal_done", "strobe", "topp", "topn"] + TRIM_NAMES
    pd_source = "vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)"
    return "\n".join([
        "* converter wake-up and offset search",
        f".include {header}",
        converter,
        bench_text(speed, period, release, pd_source),
        "* shunt every node by 10 Gohm, as in the convert bench",
        ".option rshunt=1e10",
        "",
        ".control",
        "set num_threads=1",
        "optran 1 1 1 10p 10n 0",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(pd) v(cal_done) v(xdut.strobe) v(xdut.xchannel.topp) v(xdut.xchannel.topn) "
        + " ".join(f"v(xdut.{name})" for name in TRIM_NAMES),
        f"stop when v(cal_done) > {0.5 * supply:.4g}",
        f"tran 50p {stop}n",
        "* run on 4 ns past the rise of cal_done, so that the trim pins settle",
        "let halted = time[length(time) - 1]",
        f"if halted lt {stop * 1e-9 - 1e-12:.6g}",
        "delete all",
        "let until = halted + 4e-9",
        "stop when time > $&until",
        "resume",
        "end",
        "let strobe = v(xdut.strobe)",
        "let topp = v(xdut.xchannel.topp)",
        "let topn = v(xdut.xchannel.topn)",
        *(f"let {name} = v(xdut.{name})" for name in TRIM_NAMES),
        "wrdata wake.txt " + " ".join(names),
        "quit",
        ".endc",
        ".end",
        "",
    ])


# The trip deck repeats the wake deck's circuit, so that every device draws the same mismatch,
# and adds only sources, which draw none. pd is held high, so nothing but the comparator moves.
# The plates, the trim pins, the loop's stop and the comparator clock driver's input are forced.
FORCES = """\
* plates forced through 1 ohm
vplate_p plate_p 0 dc {high_p:.9g}
vplate_n plate_n 0 dc {high_n:.9g}
rplate_p plate_p xdut.xchannel.topp 1
rplate_n plate_n xdut.xchannel.topn 1

* trim pins at the found code
{trims}

* clamps released, and a 3.4 ns evaluation in every 5 ns cycle from the clock driver
vstop {loop}.stop 0 dc 0
vfire {loop}.xloop.fire_b 0 pulse({{vdd}} 0 1.5n 50p 50p 3.4n {cycle}n)
"""
CYCLE_NS = 5.0
READ_NS = 4.9
DECISIONS = 16


def bisection_control(low, high, resolution, nodes, sources, common_mode=COMMON_MODE):
    """Return control lines that bisect a trip point inside one transient.

    The first decision takes the input high, the second low, and each later one the middle of
    the bracket left. Every decision is read READ_NS into its cycle, printed as 'decision INDEX
    INPUT DIFFERENCE CLOCK', and the plate sources are then moved to the next input, which the
    comparator sees in its next evaluation. nodes names (outp, outn, clock); sources (plus, minus).
    """
    outp, outn, clock = nodes
    plus, minus = sources
    stop = (DECISIONS + 1) * CYCLE_NS
    return [
        f"stop when time > {READ_NS}n",
        f"tran 50p {stop:g}n",
        f"let low = {low:.9g}",
        f"let high = {high:.9g}",
        f"let input = {high:.9g}",
        f"let moment = {READ_NS * 1e-9:.9g}",
        "let index = 0",
        f"while index < {DECISIONS}",
        "let last = length(time) - 1",
        f"let difference = v({outp})[last] - v({outn})[last]",
        f"let level = v({clock})[last]",
        "echo decision $&index $&input $&difference $&level",
        "if index eq 0",
        f"let input = {low:.9g}",
        "else",
        "if index gt 1",
        "if difference gt 0",
        "let high = input",
        "else",
        "let low = input",
        "end",
        "end",
        f"if high - low le {resolution:.9g}",
        "break",
        "end",
        "let input = (low + high) / 2",
        "end",
        f"let plus = {common_mode} + input / 2",
        f"let minus = {common_mode} - input / 2",
        f"alter {plus} dc = $&plus",
        f"alter {minus} dc = $&minus",
        "let index = index + 1",
        f"let moment = moment + {CYCLE_NS * 1e-9:.9g}",
        "delete all",
        "stop when time > $&moment",
        "resume",
        "end",
    ]


def parse_trip_decisions(text, supply):
    """Return the (input, above) pairs printed by the bisection, in order; a decision read in reset fails."""
    found = re.findall(r"(?m)^decision (\S+) (\S+) (\S+) (\S+)\s*$", text)
    if not found:
        raise BenchError("the trip run printed no decision")
    decisions = []
    for position, (index, value, difference, clock) in enumerate(found):
        try:
            numbers = [float(index), float(value), float(difference), float(clock)]
        except ValueError:
            raise BenchError(f"decision line {position} is not numeric") from None
        if not all(map(math.isfinite, numbers)):
            raise BenchError(f"decision line {position} holds a value that is not finite")
        if int(numbers[0]) != position:
            raise BenchError(f"decision {position} is numbered {index}")
        if not numbers[3] > 0.8 * supply:
            raise BenchError(f"decision {position} was read with clkc at {numbers[3]:.3f} V")
        decisions.append((numbers[1], numbers[2] > 0))
    return decisions


def trip_from_decisions(decisions, resolution):
    """Return the trip point from (input, above) pairs: the middle of the closest pair that disagrees."""
    above = [value for value, high in decisions if high]
    below = [value for value, high in decisions if not high]
    if not above or not below:
        side = "below" if not above else "above"
        raise BenchError(f"every decision lies {side} the trip point, so it is outside the bracket")
    if max(below) >= min(above):
        raise BenchError("the decisions do not order by input: an input above another was called lower")
    if min(above) - max(below) > resolution * 1.001:
        raise BenchError(f"the bracket closed only to {(min(above) - max(below)) * 1e3:.3f} mV")
    return (min(above) + max(below)) / 2


def trip_deck(header, converter, speed, period, code, supply):
    trims = "\n".join(f"vforce_{name} xdut.{name} 0 dc {((code >> (5 - index)) & 1) * supply:.6g}"
                      for index, name in enumerate(TRIM_NAMES))
    forces = FORCES.format(high_p=COMMON_MODE + SEARCH_LIMIT / 2, high_n=COMMON_MODE - SEARCH_LIMIT / 2,
                           trims=trims, loop=LOOP, cycle=CYCLE_NS)
    nodes = ("xdut.xchannel.outp", "xdut.xchannel.outn", "xdut.xchannel.clkc")
    return "\n".join([
        "* comparator trip point inside the converter",
        f".include {header}",
        converter,
        bench_text(speed, period, 0, "vpd pd_source 0 dc {vdd}"),
        forces,
        ".option rshunt=1e10",
        "",
        ".control",
        "set num_threads=1",
        "optran 1 1 1 10p 10n 0",
        "save " + " ".join(f"v({node})" for node in nodes),
        *bisection_control(-SEARCH_LIMIT, SEARCH_LIMIT, RESOLUTION, nodes, ("vplate_p", "vplate_n")),
        "quit",
        ".endc",
        ".end",
        "",
    ])


def main():
    folder, header, netlist, supply = corner_setup("wake_trim")
    speed = int(float(os.environ.get("SIGNOFF_SPEED") or 1))
    seed = os.environ.get("SIGNOFF_SEED") or ""
    release = release_of_sample(seed)
    corner = os.environ.get("SIGNOFF_CORNER") or "tt (hand run)"
    if not LIBRARY.is_file():
        raise BenchError(f"missing {LIBRARY}; build it with make cosim")
    period, release_ns = release_time(speed, release)
    progress(f"corner {corner}, seed {seed or 'none'}, speed {speed}, release {release} at {release_ns:g} ns, run folder {folder}")
    converter = converter_text(folder, netlist)

    # Wake the converter and let the search run to cal_done
    stop = release_ns + 60 * period
    progress(f"waking the converter, {stop:g} ns")
    run_ngspice(wake_deck(header, converter, speed, period, release_ns, stop, supply), folder / "wake.sp")
    columns = read_table((folder / "wake.txt").read_text(), ["time", "cal_done", "strobe", "topp", "topn"] + TRIM_NAMES)
    code, common_mode, search_s = search_figures(columns, supply, release_ns * 1e-9)
    progress(f"trim code {code}, plates at {common_mode:.4f} V during the search, cal_done {search_s * 1e9:.1f} ns after release")

    # Find the comparator's trip point at the found code and the input common mode
    progress(f"bisecting the trip point of code {code}")
    text = run_ngspice(trip_deck(header, converter, speed, period, code, supply), folder / "trip.sp")
    trip = trip_from_decisions(parse_trip_decisions(text, supply), RESOLUTION)
    progress(f"trip point {trip * 1e3:.3f} mV")
    print(f"offset_mv = {trip * 1e3:.4f}")
    print(f"plate_cm_v = {common_mode:.4f}")
    print(f"trim_code = {code}")
    print(f"search_ns = {search_s * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as failure:
        print(f"wake_trim: failed: {failure}", file=sys.stderr)
        sys.exit(1)
