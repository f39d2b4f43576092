"""Waveform tables and conversions read from them"""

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
