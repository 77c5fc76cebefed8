"""Tests of the LO pulse widths after sign changes"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sign_widths  # noqa: E402
from sign_widths import RecordError  # noqa: E402

PERIOD = sign_widths.LO_PERIOD
SUPPLY = 1.2
EDGE = 30e-12
STOP = 20e-9
CHANGES = {"sign_i": [(5e-9, 1), (13e-9, -1)], "sign_q": [(9e-9, 1), (13.05e-9, -1)]}


def times():
    return np.arange(0.0, STOP, 1e-12)


def ramps(grid, edges, start_high=False):
    """A 0 to SUPPLY waveform with linear EDGE-long ramps centred on the given times."""
    points_t = [0.0]
    points_v = [SUPPLY if start_high else 0.0]
    level = points_v[0]
    for instant in sorted(edges):
        points_t += [instant - EDGE / 2, instant + EDGE / 2]
        points_v += [level, SUPPLY - level]
        level = SUPPLY - level
    points_t.append(STOP)
    points_v.append(level)
    return np.interp(grid, points_t, points_v)


def line_edges(quarter, stretch=None, step=None):
    """Edges of a 50 % line delayed by quarter LO quarters.

    stretch = (start, extra) moves one falling edge; step = (instant, quarters) delays every edge after
    instant by that many quarter periods, as a clean sign change does.
    """
    edges = []
    start = quarter * PERIOD / 4
    while start < STOP + PERIOD:
        rise, fall = start, start + PERIOD / 2
        if stretch and stretch[0] <= rise < stretch[0] + PERIOD:
            fall += stretch[1]
        edges += [rise, fall]
        start += PERIOD
    if step:
        edges = [edge + (step[1] * PERIOD / 4 if edge > step[0] else 0.0) for edge in edges]
    return [edge for edge in edges if 0 < edge < STOP - EDGE]


def record(stretches=None, runt=None, steps=None):
    grid = times()
    stretches = stretches or {}
    steps = steps or {}
    columns = {"vdd": np.full(grid.shape, SUPPLY)}
    for name, changes in CHANGES.items():
        columns[name] = ramps(grid, [instant for instant, _ in changes])
    for quarter, line in enumerate(sign_widths.LINES):
        columns[line] = ramps(grid, line_edges(quarter, stretches.get(line), steps.get(line)))
    if runt:
        line, instant, height = runt
        bump = np.clip(1 - np.abs(grid - instant) / 40e-12, 0, None) * height
        columns[line] = columns[line] + bump
    return grid, columns


def write(path, grid, columns):
    table = []
    for name in sign_widths.COLUMNS:
        table += [grid, columns[name]]
    np.savetxt(path, np.column_stack(table))


def test_clean_lines_read_zero():
    print("clean lines")
    report, worst = sign_widths.measure(*record())
    assert len(report) == 3
    assert worst < 0.2


def test_clean_quarter_steps_read_zero():
    print("lines that move by a quarter period after the first change, both ways")
    report, worst = sign_widths.measure(*record(steps={"ip": (5.3e-9, 1), "qn": (5.35e-9, -1)}))
    assert worst < 0.2


def test_half_period_step_is_caught():
    print("a line that jumps by half a period at once")
    _, worst = sign_widths.measure(*record(steps={"qp": (9.3e-9, 2)}))
    assert 95 < worst < 110


def test_long_pulse_is_measured():
    print("one ip pulse 7 ps long after the first change")
    _, worst = sign_widths.measure(*record({"ip": (5.5e-9, 7e-12)}))
    assert 6.5 < worst < 7.5


def test_short_pulse_is_measured():
    print("one qn pulse 3 ps short after the last change")
    _, worst = sign_widths.measure(*record({"qn": (13.6e-9, -3e-12)}))
    assert 2.6 < worst < 3.4


def test_worst_is_taken_in_both_orders():
    print("unequal departures on two lines, both ways round")
    _, first = sign_widths.measure(*record({"ip": (5.5e-9, 4e-12), "qp": (9.5e-9, 9e-12)}))
    _, second = sign_widths.measure(*record({"ip": (5.5e-9, 9e-12), "qp": (9.5e-9, 4e-12)}))
    assert 8.5 < first < 9.5
    assert 8.5 < second < 9.5


def test_runt_below_mid_swing_is_caught():
    print("a runt of 0.45 V on in, which never crosses mid-swing")
    low_start = round(9.6e-9 / PERIOD) * PERIOD
    _, worst = sign_widths.measure(*record(runt=("in", low_start + PERIOD / 4, 0.45)))
    assert worst > 50


def test_missing_direction_fails():
    print("a record without a fall of sign_q")
    grid, columns = record()
    columns["sign_q"] = ramps(grid, [9e-9])
    with pytest.raises(RecordError, match="sign_q fall"):
        sign_widths.measure(grid, columns)


def test_short_record_fails():
    print("a record that ends before the last steady width")
    grid, columns = record()
    keep = grid < 14e-9
    with pytest.raises(RecordError, match="ends before"):
        sign_widths.measure(grid[keep], {name: values[keep] for name, values in columns.items()})


def test_script_reads_a_run_folder(tmp_path):
    print("script on a written record, then on a garbled one and a missing one")
    grid, columns = record({"in": (9.5e-9, 6e-12)})
    write(tmp_path / "phase_lines.txt", grid, columns)
    script = [sys.executable, str(ROOT / "benches" / "sign_widths.py"), "--dir", str(tmp_path)]
    result = subprocess.run(script, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figure = float(result.stdout.strip().splitlines()[-1].split("=")[1])
    assert 5.5 < figure < 6.5

    with open(tmp_path / "phase_lines.txt", "a") as handle:
        handle.write("1e-9 0.5 garbled\n")
    result = subprocess.run(script, capture_output=True, text=True)
    assert result.returncode != 0
    assert "sign_change_width_ps" not in result.stdout

    (tmp_path / "phase_lines.txt").unlink()
    result = subprocess.run(script, capture_output=True, text=True)
    assert result.returncode != 0
