"""Liberty leakage of the synthesised offset search"""

import glob
import json
import os
import re
import subprocess
import sys
import tempfile

UNITS = {"fw": 1e-15, "pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3, "w": 1.0}
LIBERTY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_*.lib"


class LeakageError(ValueError):
    """A view or netlist that can't give a leakage figure."""


def read_liberty(text):
    """(nominal voltage, {cell: leakage in watts}) of one Liberty view."""
    unit = re.search(r'leakage_power_unit\s*:\s*"?\s*(\d*\.?\d*)\s*([a-zA-Z]+)"?\s*;', text)
    voltage = re.search(r"\bnom_voltage\s*:\s*([-+\d.eE]+)\s*;", text)
    if not unit or not voltage or unit[2].lower() not in UNITS:
        raise LeakageError("the view names no leakage unit or nominal voltage")
    scale = float(unit[1] or 1) * UNITS[unit[2].lower()]
    leakage = {}
    for part in re.split(r"(?m)^\s*cell\s*\(", text)[1:]:
        name = re.match(r'\s*"?([\w$]+)"?\s*\)', part)
        value = re.search(r"\bcell_leakage_power\s*:\s*([-+\d.eE]+)\s*;", part)
        if name and value:
            leakage[name[1]] = float(value[1]) * scale
    if not leakage:
        raise LeakageError("the view gives no cell leakage")
    return float(voltage[1]), leakage


def worst_current(counts, views):
    """Largest supply current of the cells over every view: its leakage power over its voltage."""
    if not counts:
        raise LeakageError("the netlist has no cells")
    currents = []
    for voltage, leakage in views:
        missing = [cell for cell in counts if cell not in leakage]
        if missing:
            raise LeakageError(f"a view lacks the cells {', '.join(sorted(missing))}")
        currents.append(sum(count * leakage[cell] for cell, count in counts.items()) / voltage)
    if not currents:
        raise LeakageError("no Liberty view was read")
    return max(currents)


def synthesised_counts(source, top, liberty):
    """Cell counts of the RTL mapped onto the kit's cells by Yosys."""
    with tempfile.TemporaryDirectory() as folder:
        report = os.path.join(folder, "stat.json")
        script = (f"read_verilog -sv {source}; synth -top {top}; dfflibmap -liberty {liberty}; "
                  f"abc -liberty {liberty}; opt_clean; tee -q -o {report} stat -json")
        done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if done.returncode != 0 or not os.path.exists(report):
            raise LeakageError(f"yosys failed: {done.stderr.strip()[:300]}")
        with open(report) as handle:
            modules = json.load(handle)["modules"]
    counts = {}
    for module in modules.values():
        for cell, count in module.get("num_cells_by_type", {}).items():
            counts[cell] = counts.get(cell, 0) + count
    return counts


def search_current(source="rtl/offset_search.sv"):
    paths = sorted(glob.glob(os.path.expandvars(LIBERTY)))
    if not paths:
        raise LeakageError("no Liberty view found under $PDK_ROOT")
    views = []
    for path in paths:
        with open(path) as handle:
            views.append(read_liberty(handle.read()))
    typical = next((path for path in paths if "typ_1p20V" in path), paths[0])
    counts = synthesised_counts(source, "offset_search", typical)
    return worst_current(counts, views), len(paths), sum(counts.values())


def main():
    try:
        current, view_count, cell_count = search_current()
    except LeakageError as error:
        print(f"error: {error}")
        return 1
    print(f"{cell_count} cells, largest of {view_count} views", file=sys.stderr)
    print(f"logic_leakage_ua = {current * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
