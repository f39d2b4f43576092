"""Code error and wake time of the convert bench"""

import argparse
import os
import sys

import numpy as np

from model import records
from model.spectrum import RecordError


def figures(table, vdd, levels):
    edges, codes = records.conversions(table, vdd)
    if codes.size < levels:
        raise RecordError(f"only {codes.size} ready pulses, the staircase has {levels} levels")
    edges, codes = edges[:levels], codes[:levels]
    inputs = records.sampled_inputs(table, vdd, edges)
    errors = codes - records.ideal_codes(inputs)
    release = records.falling_edges(table["time"], table["pd"], vdd / 2)
    if release.size == 0 or release[0] > edges[0]:
        raise RecordError("power-down is never released before the first ready")
    found = {
        "code_error_lsb": float(np.max(np.abs(errors))),
        "wake_ns": float((edges[0] - release[0]) * 1e9),
        "ready_margin_ps": float(np.min(records.ready_margins(table, vdd, edges)) * 1e12),
    }
    eighth, forced = records.decision_timing(table, vdd, edges)
    found.update(records.timing_figures(eighth, forced))
    return found, codes, inputs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--levels", type=int, default=9)
    parser.add_argument("--table", default="convert.txt")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"reading {os.path.join(folder, arguments.table)}", file=sys.stderr)
    try:
        table = records.read_table(os.path.join(folder, arguments.table), ["time", "pd", "clk", "ready", "sinp", "sinn", "xp0", "xn0", "timeout"])
        found, codes, inputs = figures(table, vdd, arguments.levels)
    except RecordError as error:
        print(f"error: {error}")
        return 1
    for code, level in zip(codes, inputs):
        print(f"level {level:+.5f} V: code {code}, ideal {records.ideal_codes(level):.2f}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
