#!/usr/bin/env python3
"""LO pulse widths after each sign change"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from spectrum import RecordError, read_wrdata  # noqa: E402

LO_PERIOD = 1 / 2.45e9
LINES = ("ip", "qp", "in", "qn")
SIGNS = ("sign_i", "sign_q")
COLUMNS = ("vdd",) + SIGNS + LINES
LEVELS = (0.2, 0.5, 0.8)
# Pulses that start in the first five LO periods after a change at the core's input are judged. The
# retiming wait, the selector and the line take up to about 2.5 periods at slow, so two whole periods remain.
JUDGED_PERIODS = 5.0
# The line's steady width is the mean over the pulses that start in the next 2.5 periods.
STEADY_PERIODS = 2.5
# Changes of both bits on one baseband edge arrive within a quarter period and are judged as one event.
EVENT_GAP = 1.0
# A clean change moves a line by a quarter period, so the pulse that spans it is a quarter period longer or
# shorter than the steady width. Each pulse is taken against the nearest of those three widths.
STEPS = (-0.25, 0.0, 0.25)


def crossings(times, values, level):
    """Interpolated times at which values cross level, each as (time, +1 rising or -1 falling)."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    instants = times[index] + fraction * (times[index + 1] - times[index])
    return instants, np.where(above[index + 1], 1, -1)


def pulses(times, values, level):
    """High and low pulses as (start, width, +1 high or -1 low), from one crossing to the next."""
    instants, directions = crossings(times, values, level)
    return [(instants[k], instants[k + 1] - instants[k], directions[k]) for k in range(len(instants) - 1)]


def sign_events(times, signs, supply):
    """Sign changes at the core's input, grouped when both bits change within EVENT_GAP LO periods."""
    changes = []
    for name, values in signs.items():
        instants, directions = crossings(times, values, supply / 2)
        changes += [(instant, f"{name} {'rise' if direction > 0 else 'fall'}")
                    for instant, direction in zip(instants, directions)]
    changes.sort()
    events = []
    for instant, label in changes:
        if events and instant - events[-1][0] < EVENT_GAP * LO_PERIOD:
            events[-1][1].append(label)
        else:
            events.append((instant, [label]))
    return events


def measure(times, columns):
    """Widths after every sign change and the worst departure from the steady width, in ps."""
    supply = columns["vdd"][-1]
    if not 0.5 < supply < 2.0:
        raise RecordError(f"supply of {supply:g} V at the end of the record")
    events = sign_events(times, {name: columns[name] for name in SIGNS}, supply)
    seen = {label for _, labels in events for label in labels}
    missing = [f"{name} {direction}" for name in SIGNS for direction in ("rise", "fall")
               if f"{name} {direction}" not in seen]
    if missing:
        raise RecordError(f"the record has no {', '.join(missing)}")

    line_pulses = {(line, level): pulses(times, columns[line], level * supply)
                   for line in LINES for level in LEVELS}
    report = []
    worst = 0.0
    for instant, labels in events:
        judged_end = instant + JUDGED_PERIODS * LO_PERIOD
        steady_end = judged_end + STEADY_PERIODS * LO_PERIOD
        if steady_end > times[-1]:
            raise RecordError(f"the record ends before the steady width after the change at {instant * 1e9:.3f} ns")
        rows = []
        for line in LINES:
            for level in LEVELS:
                for polarity, name in ((1, "high"), (-1, "low")):
                    found = [(start, width) for start, width, kind in line_pulses[(line, level)] if kind == polarity]
                    steady = [width for start, width in found if judged_end <= start < steady_end]
                    judged = [width for start, width in found if instant <= start < judged_end]
                    if not steady or not judged:
                        raise RecordError(f"{line} has no {name} pulse at {level:g} of the supply "
                                          f"after the change at {instant * 1e9:.3f} ns")
                    steady_width = float(np.mean(steady))
                    departure = max(min(abs(width - steady_width - step * LO_PERIOD) for step in STEPS)
                                    for width in judged)
                    worst = max(worst, departure)
                    rows.append((line, level, name, steady_width, judged, departure))
        report.append((instant, labels, rows))
    return report, worst * 1e12


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--file", default="phase_lines.txt", help="wrdata file of vdd, sign_i, sign_q, ip, qp, in, qn")
    arguments = parser.parse_args()
    if not arguments.dir:
        print("sign_widths.py: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
        return 1
    try:
        times, values = read_wrdata(Path(arguments.dir) / arguments.file)
        if len(values) != len(COLUMNS):
            raise RecordError(f"{arguments.file}: {len(values)} value columns, {len(COLUMNS)} expected")
        report, worst = measure(times, dict(zip(COLUMNS, values)))
    except RecordError as error:
        print(f"sign_widths.py: {error}", file=sys.stderr)
        return 1

    # Print the widths at mid-swing, and the worst departure at any level
    for instant, labels, rows in report:
        print(f"sign_widths: change at {instant * 1e9:.3f} ns ({', '.join(labels)})")
        for line, level, name, steady, judged, departure in rows:
            if level == 0.5:
                widths = " ".join(f"{width * 1e12:.1f}" for width in judged)
                print(f"sign_widths:   {line} {name} steady {steady * 1e12:.1f} ps, after {widths} ps")
        event_worst = max(row[5] for row in rows) * 1e12
        print(f"sign_widths:   worst departure {event_worst:.2f} ps")
    print(f"sign_change_width_ps = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
