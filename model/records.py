"""Waveform tables and conversions read from them"""

import os
import sys

import numpy as np

from .spectrum import RecordError

LSB_VOLTS = 1.6 / 256


def read_table(path, required=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"can't read {path}: {error}") from None
    if not header or not rows:
        raise RecordError(f"{path} holds no table")
    if any(len(row) != len(header) for row in rows):
        raise RecordError(f"{path} has rows of another width than its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise RecordError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a value that is not finite")
    table = {name.lower(): data[:, index] for index, name in enumerate(header)}
    if "time" not in table or np.any(np.diff(table["time"]) < 0):
        raise RecordError(f"{path} has no rising time column")
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise RecordError(f"{path} lacks the columns {', '.join(missing)}")
    return table


def rising_edges(time, signal, threshold):
    """Times at which the signal rises through the threshold, interpolated."""
    above = signal >= threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    low, high = signal[starts], signal[starts + 1]
    return time[starts] + (threshold - low) / (high - low) * (time[starts + 1] - time[starts])


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def value_at(time, signal, when):
    return np.interp(when, time, signal)


def conversions(table, vdd, bits=8, settle=50e-12):
    """(ready time, code) for every rising edge of ready, the code read just after it."""
    threshold = vdd / 2
    edges = rising_edges(table["time"], table["ready"], threshold)
    codes = []
    for when in edges:
        code = 0
        for bit in range(bits):
            level = value_at(table["time"], table[f"code{bit}"], when + settle)
            if threshold * 0.4 < level < threshold * 1.6:
                raise RecordError(f"code bit {bit} is undecided ({level:.3f} V) at {when * 1e9:.2f} ns")
            code |= int(level > threshold) << bit
        codes.append(code)
    return edges, np.array(codes, dtype=int)


def sampled_inputs(table, vdd, ready_times, positive="sinp", negative="sinn"):
    """Differential source voltage at the clock edge that started each conversion."""
    clock_edges = rising_edges(table["time"], table["clk"], vdd / 2)
    values = []
    for when in ready_times:
        earlier = clock_edges[clock_edges < when]
        if earlier.size == 0:
            raise RecordError(f"no clock edge precedes the ready at {when * 1e9:.2f} ns")
        edge = earlier[-1]
        values.append(value_at(table["time"], table[positive] - table[negative], edge))
    return np.array(values)


def ideal_codes(differential):
    """The exact code an ideal converter gives, as a real number (0 at -0.8 V plus half an LSB)."""
    return (np.asarray(differential) + 0.8) / LSB_VOLTS - 0.5


def ready_margins(table, vdd, ready_times, bits=8, band=0.1, hold=1e-9):
    """Time from the last movement of any code output to each ready edge, negative if one moves after it.

    A bit has settled once it stays within band * vdd of the level it holds hold seconds after ready.
    """
    time = table["time"]
    margins = []
    for index, when in enumerate(ready_times):
        start = ready_times[index - 1] + hold if index > 0 else time[0]
        window = (time >= start) & (time <= when + hold)
        if not np.any(window):
            raise RecordError(f"no samples around the ready at {when * 1e9:.2f} ns")
        last = start
        for bit in range(bits):
            signal = table[f"code{bit}"]
            final = value_at(time, signal, when + hold)
            away = np.nonzero(window & (np.abs(signal - final) > band * vdd))[0]
            if away.size:
                last = max(last, time[min(away[-1] + 1, time.size - 1)])
        margins.append(when - last)
    return np.array(margins)


def ready_leads(table, vdd, count, bits=8, rail=0.1):
    """Time from each conversion's full ready to its next sampling edge, for count conversions.

    The conversions are the periods between rising clk edges, from the one holding the first
    rise of ready through vdd / 2. A full ready rises through vdd / 2 with every code output
    within rail * vdd of a rail, and goes on to (1 - rail) * vdd before it falls back. A
    conversion's lead is its next sampling edge less the time its first full ready after its
    own sampling edge reaches (1 - rail) * vdd; it is negative where that ready comes after the
    edge, and where none comes it is the edge less the end of the record.
    """
    time, ready = table["time"], table["ready"]
    rises = rising_edges(time, ready, vdd / 2)
    falls = falling_edges(time, ready, vdd / 2)
    tops = rising_edges(time, ready, (1 - rail) * vdd)
    full = []
    for when in rises:
        levels = [value_at(time, table[f"code{bit}"], when) for bit in range(bits)]
        at_rail = all(level < rail * vdd or level > (1 - rail) * vdd for level in levels)
        later_falls = falls[falls > when]
        until = later_falls[0] if later_falls.size else np.inf
        reached = tops[(tops >= when) & (tops < until)]
        if at_rail and reached.size:
            full.append(reached[0])
    full = np.array(full)
    edges = staircase_periods(table, vdd, count)
    leads = []
    for edge, next_edge in zip(edges[:-1], edges[1:]):
        after = full[full > edge]
        leads.append(next_edge - (after[0] if after.size else time[-1]))
    return np.array(leads)


def staircase_periods(table, vdd, count):
    """The count + 1 rising clk edges that bound count periods, from the one holding the first ready."""
    time = table["time"]
    clock_edges = rising_edges(time, table["clk"], vdd / 2)
    rises = rising_edges(time, table["ready"], vdd / 2)
    if rises.size == 0:
        raise RecordError("ready never rises")
    first = clock_edges[clock_edges < rises[0]]
    if first.size == 0:
        raise RecordError(f"no clock edge precedes the first ready at {rises[0] * 1e9:.2f} ns")
    start = first.size - 1
    if start + count >= clock_edges.size:
        raise RecordError(f"the record holds fewer than {count} whole periods after the first ready")
    return clock_edges[start:start + count + 1]


def bit_line_names(bits=8):
    """Names of the bit-line columns, bpN and bnN for each bit."""
    return [f"b{side}{bit}" for bit in range(bits) for side in "pn"]


def bit_line_columns(table, bits=8, extra=()):
    """Names of the bit-line columns bpN and bnN, after checking that they and extra are in the table."""
    names = bit_line_names(bits)
    missing = [name for name in names + list(extra) if name not in table]
    if missing:
        raise RecordError(f"the record lacks the columns {', '.join(missing)}")
    return names


def late_captures(table, vdd, count, bits=8, grant="grant", threshold=0.2):
    """Number of the count conversions in which a bit line rises after the timeout's grant.

    Between the grant and the next sampling edge every bit line is either held at its stored
    level or falls as the bit cells reset, so a bit line of column bpN or bnN that rises through
    threshold * vdd there was moved by a decision that came after the grant.
    """
    names = bit_line_columns(table, bits, [grant])
    time = table["time"]
    edges = staircase_periods(table, vdd, count)
    grants = rising_edges(time, table[grant], vdd / 2)
    rising = np.concatenate([rising_edges(time, table[name], threshold * vdd) for name in names])
    late = 0
    for edge, next_edge in zip(edges[:-1], edges[1:]):
        granted = grants[(grants > edge) & (grants < next_edge)]
        if granted.size and np.any((rising > granted[0]) & (rising < next_edge)):
            late += 1
    return late


def moving_at_load(table, vdd, count, bits=8, load="ld", band=0.1):
    """Number of the count conversions in which a bit line is not still while the register loads.

    The load window runs from the rise of column load through vdd / 2 to its fall. A bit line of
    column bpN or bnN is not still if it moves by more than band * vdd inside the window, or if
    it stands more than band * vdd from both rails as the window closes. Each conversion must
    hold one load window.
    """
    names = bit_line_columns(table, bits, [load])
    time = table["time"]
    edges = staircase_periods(table, vdd, count)
    opens = rising_edges(time, table[load], vdd / 2)
    closes = falling_edges(time, table[load], vdd / 2)
    moving = 0
    for edge, next_edge in zip(edges[:-1], edges[1:]):
        opened = opens[(opens > edge) & (opens < next_edge)]
        if opened.size == 0:
            raise RecordError(f"the conversion from {edge * 1e9:.2f} ns has no register load")
        closed = closes[(closes > opened[0]) & (closes < next_edge)]
        if closed.size == 0:
            raise RecordError(f"the register load from {opened[0] * 1e9:.2f} ns does not close before the next edge")
        window = (time >= opened[0]) & (time <= closed[0])
        for name in names:
            inside = np.concatenate([table[name][window], value_at(time, table[name], [opened[0], closed[0]])])
            final = value_at(time, table[name], closed[0])
            if np.ptp(inside) > band * vdd or band * vdd < final < (1 - band) * vdd:
                moving += 1
                break
    return moving


def decision_timing(table, vdd, ready_times, done_p="xp0", done_n="xn0", timeout="timeout"):
    """Eighth-decision time after the sampling edge and whether the timeout fired, per conversion.

    The bit-0 capture nodes are precharged high and one of them falls when the eighth decision is
    stored. A conversion whose timeout rises before that is forced, and its eighth time is nan.
    """
    for name in (done_p, done_n, timeout):
        if name not in table:
            raise RecordError(f"the record lacks the column {name}")
    time = table["time"]
    clock_edges = rising_edges(time, table["clk"], vdd / 2)
    stored = np.sort(np.concatenate([falling_edges(time, table[done_p], vdd / 2),
                                     falling_edges(time, table[done_n], vdd / 2)]))
    fired = rising_edges(time, table[timeout], vdd / 2)
    eighth, forced = [], []
    for when in ready_times:
        earlier = clock_edges[clock_edges < when]
        if earlier.size == 0:
            raise RecordError(f"no clock edge precedes the ready at {when * 1e9:.2f} ns")
        edge = earlier[-1]
        inside = stored[(stored > edge) & (stored < when)]
        timed_out = fired[(fired > edge) & (fired < when)]
        first_store = inside[0] if inside.size else np.inf
        first_fire = timed_out[0] if timed_out.size else np.inf
        if not np.isfinite(first_store) and not np.isfinite(first_fire):
            raise RecordError(f"the conversion that ends at {when * 1e9:.2f} ns neither stored bit 0 nor timed out")
        is_forced = first_fire < first_store
        forced.append(is_forced)
        eighth.append(np.nan if is_forced else first_store - edge)
    return np.array(eighth), np.array(forced, dtype=bool)


def timing_figures(eighth, forced):
    """Latest and 95th-percentile eighth-decision time in ns, and the share of forced conversions.

    A forced conversion counts as later than every stored one in the percentile (nearest rank).
    """
    if eighth.size == 0:
        raise RecordError("no conversions to time")
    found = {"forced_fraction": float(np.mean(forced))}
    if np.any(~forced):
        found["eighth_ns_max"] = float(np.max(eighth[~forced]) * 1e9)
    ranked = np.sort(np.where(forced, np.inf, eighth))
    p95 = ranked[int(np.ceil(0.95 * ranked.size)) - 1]
    if np.isfinite(p95):
        found["eighth_ns_p95"] = float(p95 * 1e9)
    return found


def run_post(table_name, columns, measure, report=None):
    """Read a bench's table from SIGNOFF_DIR, measure it and print its figures; 1 on a bad record."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    path = os.path.join(folder, table_name)
    print(f"reading {path}", file=sys.stderr)
    try:
        result = measure(read_table(path, columns), vdd)
    except RecordError as error:
        print(f"error: {error}")
        return 1
    found = result[0]
    if report:
        report(folder, *result[1:])
    for name, value in found.items():
        print(f"{name} = {value:.5f}")
    return 0
