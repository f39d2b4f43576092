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
    return {
        "code_error_lsb": float(np.max(np.abs(errors))),
        "wake_ns": float((edges[0] - release[0]) * 1e9),
        "conversions": int(codes.size),
    }, codes, inputs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--levels", type=int, default=9)
    parser.add_argument("--table", default="convert.txt")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"reading {os.path.join(folder, arguments.table)}", file=sys.stderr)
    try:
        table = records.read_table(os.path.join(folder, arguments.table), ["time", "pd", "clk", "ready", "sinp", "sinn"])
        found, codes, inputs = figures(table, vdd, arguments.levels)
    except RecordError as error:
        print(f"error: {error}")
        return 1
    for code, level in zip(codes, inputs):
        print(f"level {level:+.5f} V: code {code}, ideal {records.ideal_codes(level):.2f}", file=sys.stderr)
    print(f"code_error_lsb = {found['code_error_lsb']:.4f}")
    print(f"wake_ns = {found['wake_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
