"""Code error and wake time of the convert bench"""

import argparse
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
        "ready_lead_ps": float(np.min(records.ready_leads(table, vdd, levels)) * 1e12),
        "late_captures": float(records.late_captures(table, vdd, levels)),
        "moving_at_load": float(records.moving_at_load(table, vdd, levels)),
    }
    eighth, forced = records.decision_timing(table, vdd, edges)
    found.update(records.timing_figures(eighth, forced))
    return found, codes, inputs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--levels", type=int, default=9)
    parser.add_argument("--table", default="convert.txt")
    arguments = parser.parse_args()

    # list each level against its ideal code
    def report(folder, codes, inputs):
        for code, level in zip(codes, inputs):
            print(f"level {level:+.5f} V: code {code}, ideal {records.ideal_codes(level):.2f}", file=sys.stderr)

    columns = ["time", "pd", "clk", "ready", "sinp", "sinn", "xp0", "xn0", "timeout"] + [f"code{bit}" for bit in range(8)]
    columns += ["grant", "ld"] + records.bit_line_names()
    return records.run_post(arguments.table, columns, lambda table, vdd: figures(table, vdd, arguments.levels), report)


if __name__ == "__main__":
    sys.exit(main())
