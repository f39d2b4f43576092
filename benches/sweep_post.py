"""Ready margin over a decision swept across the timeout"""

import argparse
import sys

import numpy as np

from model import records
from model.spectrum import RecordError


def sweep_points(table, vdd, steps):
    """(release - grant, ready time) of the last steps conversions in which the decision was released.

    A conversion runs from one rising clk edge to the next. The decision reaches the loop where
    the clamp falls, and the timeout is the grant's first rise after the edge.
    """
    time = table["time"]
    half = vdd / 2
    edges = records.rising_edges(time, table["clk"], half)
    releases = records.falling_edges(time, table["clamp"], 0.5)
    grants = records.rising_edges(time, table["grant"], half)
    readies = records.rising_edges(time, table["ready"], half)
    if releases.size < steps:
        raise RecordError(f"the decision was released {releases.size} times, the sweep has {steps} steps")
    offsets, ready_times = [], []
    for release in releases[-steps:]:
        earlier = edges[edges < release]
        if earlier.size == 0:
            raise RecordError(f"no clock edge precedes the release at {release * 1e9:.3f} ns")
        start = earlier[-1]
        later = edges[edges > start]
        stop = later[0] if later.size else time[-1]
        grant = grants[(grants > start) & (grants < stop)]
        if grant.size == 0:
            raise RecordError(f"the conversion from {start * 1e9:.3f} ns has no timeout")
        ready = readies[(readies > grant[0]) & (readies < stop)]
        if ready.size == 0:
            raise RecordError(f"the conversion from {start * 1e9:.3f} ns has no ready after its timeout")
        offsets.append(release - grant[0])
        ready_times.append(ready[0])
    return np.array(offsets), np.array(ready_times)


def figures(table, vdd, steps):
    offsets, ready_times = sweep_points(table, vdd, steps)
    margins = records.ready_margins(table, vdd, ready_times)
    found = {
        "ready_margin_ps": float(np.min(margins) * 1e12),
        "sweep_from_ps": float(np.min(offsets) * 1e12),
        "sweep_to_ps": float(np.max(offsets) * 1e12),
    }
    return found, offsets, margins


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--steps", type=int, default=21)
    parser.add_argument("--table", default="sweep.txt")
    arguments = parser.parse_args()

    # list the margin at each release
    def report(folder, offsets, margins):
        for offset, margin in zip(offsets, margins):
            print(f"decision {offset * 1e12:+7.1f} ps from the timeout: ready margin {margin * 1e12:.1f} ps", file=sys.stderr)

    columns = ["time", "clk", "ready", "clamp", "grant"] + [f"code{bit}" for bit in range(8)]
    return records.run_post(arguments.table, columns, lambda table, vdd: figures(table, vdd, arguments.steps), report)


if __name__ == "__main__":
    sys.exit(main())
