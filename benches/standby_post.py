"""Power-down current with the search logic's leakage"""

import os
import re
import sys

from flow import search_leakage


def transistor_current(log_text):
    found = re.findall(r"(?m)^\s*transistor_ua\s*=\s*([-+\d.eE]+)\s*$", log_text)
    if len(found) != 1:
        raise ValueError(f"the run printed transistor_ua {len(found)} times, not once")
    value = float(found[0])
    if not value >= 0:
        raise ValueError(f"transistor_ua = {value} is not a current drawn")
    return value


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            transistors = transistor_current(handle.read())
        logic, views, cells = search_leakage.search_current()
    except (OSError, ValueError) as error:
        print(f"error: {error}")
        return 1
    print(f"search logic: {cells} cells, largest leakage of {views} Liberty views", file=sys.stderr)
    print(f"logic_leakage_ua = {logic * 1e6:.5f}")
    print(f"current_ua = {transistors + logic * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
