"""SNDR and range of a sine bench"""

import argparse
import os
import sys

import numpy as np

from model import records, spectrum
from model.spectrum import RecordError

SAMPLES = 128


def figures(table, vdd, signal_bin):
    edges, codes = records.conversions(table, vdd)
    if codes.size < SAMPLES:
        raise RecordError(f"only {codes.size} ready pulses, the record needs {SAMPLES}")
    edges, codes = edges[:SAMPLES], codes[:SAMPLES]
    inputs = records.sampled_inputs(table, vdd, edges)
    found = {"sndr_db": spectrum.sndr_db(codes, signal_bin, SAMPLES)}

    # Time the conversions against the timeout
    eighth, forced = records.decision_timing(table, vdd, edges)
    found.update(records.timing_figures(eighth, forced))
    found["ready_margin_ps"] = float(np.min(records.ready_margins(table, vdd, edges)) * 1e12)

    # Fit code against input over the unclipped samples
    inside = (codes > 0) & (codes < spectrum.CODES - 1)
    if inside.sum() < SAMPLES // 2:
        raise RecordError("too few unclipped samples to fit the gain")
    slope = np.polyfit(inputs[inside], codes[inside], 1)[0]
    if slope <= 0:
        raise RecordError("the code falls as the input rises")
    found["range_fraction"] = float(spectrum.CODES / slope / 1.6)
    return found, codes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bin", type=int, required=True)
    parser.add_argument("--table", default="sine.txt")
    parser.add_argument("--codes", default="codes.txt")
    arguments = parser.parse_args()

    # keep the codes for the spectrum plot
    def report(folder, codes):
        np.savetxt(os.path.join(folder, arguments.codes), codes, fmt="%d")

    columns = ["time", "clk", "ready", "sinp", "sinn", "xp0", "xn0", "timeout"]
    return records.run_post(arguments.table, columns, lambda table, vdd: figures(table, vdd, arguments.bin), report)


if __name__ == "__main__":
    sys.exit(main())
