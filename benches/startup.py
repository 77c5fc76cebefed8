#!/usr/bin/env python3
"""LO period and divider start after each power-up or start"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from sign_widths import crossings  # noqa: E402
from spectrum import RecordError, read_wrdata  # noqa: E402

LO_PERIOD = 1 / 2.45e9
POWER_UPS = ("ramp", "step")
COLUMNS = ("vdd", "lo0", "ip", "qp", "in", "qn")
WINDOW = 2e-9
# A period counts as divided when it lies within this fraction of the LO period.
TOLERANCE = 0.02


def rising_edges(times, values, supply):
    instants, directions = crossings(times, values, supply / 2)
    return instants[directions > 0]


def start_time(edges, stop):
    """The first rising edge from which every period to the end of the record is divided, or stop."""
    if len(edges) < 2 or stop - edges[-1] >= 1.5 * LO_PERIOD:
        return stop
    good = np.abs(np.diff(edges) - LO_PERIOD) <= TOLERANCE * LO_PERIOD
    first = len(edges) - 1
    while first > 0 and good[first - 1]:
        first -= 1
    return edges[first] if first < len(edges) - 1 else stop


def measure(times, columns):
    """LO period on ip over the last WINDOW and the divider start on lo0, both in seconds."""
    supply = columns["vdd"][-1]
    if not 0.5 < supply < 2.0:
        raise RecordError(f"supply of {supply:g} V at the end of the record")
    if times[-1] - times[0] < 2 * WINDOW:
        raise RecordError(f"the record is {(times[-1] - times[0]) * 1e9:.2f} ns long, shorter than twice the window")
    stop = times[-1]
    edges = rising_edges(times, columns["ip"], supply)

    # Period over the window, or the whole window where ip has fewer than two rising edges in it
    late = edges[edges >= stop - WINDOW]
    period = (late[-1] - late[0]) / (len(late) - 1) if len(late) >= 2 else WINDOW
    return period, start_time(rising_edges(times, columns["lo0"], supply), stop), len(late)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--runs", nargs="+", default=list(POWER_UPS),
                        help="records startup_RUN.txt to read (default: the two power-ups)")
    arguments = parser.parse_args()
    if not arguments.dir:
        print("startup.py: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
        return 1

    # Measure every record before printing any figure
    figures = []
    for run in arguments.runs:
        name = f"startup_{run}.txt"
        try:
            times, values = read_wrdata(Path(arguments.dir) / name)
            if len(values) != len(COLUMNS):
                raise RecordError(f"{name}: {len(values)} value columns, {len(COLUMNS)} expected")
            period, start, edges = measure(times, dict(zip(COLUMNS, values)))
        except RecordError as error:
            print(f"startup.py: {error}", file=sys.stderr)
            return 1
        print(f"startup: {run}: {edges} rising edges of ip in the last {WINDOW * 1e9:g} ns")
        if edges < 2:
            print(f"startup: {run}: ip does not run, so its period reads as the window")
        figures += [(f"lo_period_{run}_ps", period * 1e12), (f"div_start_{run}_ns", start * 1e9)]

    for name, value in figures:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
