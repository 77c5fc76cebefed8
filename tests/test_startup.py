"""Tests of the power-up bench's LO period and divider start"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import startup  # noqa: E402
from startup import RecordError  # noqa: E402

PERIOD = startup.LO_PERIOD
SUPPLY = 1.2
STOP = 8e-9
GRID = np.arange(0.0, STOP, 1e-12)


def square(first, period, stop=STOP):
    """A 0 to SUPPLY square wave of 50 % duty with 20 ps ramps, rising first at the given time."""
    rising = np.arange(first, stop, period)
    points_t, points_v = [0.0], [0.0]
    for instant in rising:
        for edge, level in ((instant, SUPPLY), (instant + period / 2, 0.0)):
            points_t += [edge - 10e-12, edge + 10e-12]
            points_v += [SUPPLY - level, level]
    points_t.append(stop)
    points_v.append(points_v[-1])
    return np.interp(GRID, points_t, points_v)


def columns(lo0, ip):
    flat = np.full_like(GRID, SUPPLY / 2)
    return {"vdd": np.full_like(GRID, SUPPLY), "lo0": lo0, "ip": ip, "qp": flat, "in": flat, "qn": flat}


def test_divided_lines_read_the_lo_period_and_the_first_edge():
    period, start, edges = startup.measure(GRID, columns(square(1.5e-9, PERIOD), square(1.7e-9, PERIOD)))
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert start == pytest.approx(1.5e-9, abs=1e-12)
    assert edges == 5


def test_still_line_reads_the_window_and_the_record_length():
    still = np.full_like(GRID, SUPPLY)
    period, start, edges = startup.measure(GRID, columns(still, still))
    assert period == pytest.approx(startup.WINDOW)
    assert start == pytest.approx(GRID[-1])
    assert edges == 0


def test_half_rate_reads_twice_the_period():
    period, start, _ = startup.measure(GRID, columns(square(1.5e-9, 2 * PERIOD), square(1.5e-9, 2 * PERIOD)))
    assert period == pytest.approx(2 * PERIOD, rel=1e-4)
    assert start == pytest.approx(GRID[-1])


def test_start_follows_the_last_wrong_period():
    # Periods of the lines before 3 ns are 20 % short, then the divider settles
    early = square(1.0e-9, 0.8 * PERIOD, stop=3.0e-9)
    late = square(3.0e-9 + 0.6 * PERIOD, PERIOD)
    lo0 = np.where(GRID < 3.0e-9 + 0.1 * PERIOD, early, late)
    period, start, _ = startup.measure(GRID, columns(lo0, late))
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert start == pytest.approx(3.0e-9 + 0.6 * PERIOD, abs=1e-12)


def test_line_that_stops_before_the_end_has_no_start():
    lo0 = np.where(GRID < 5e-9, square(1.5e-9, PERIOD), 0.0)
    _, start, _ = startup.measure(GRID, columns(lo0, square(1.5e-9, PERIOD)))
    assert start == pytest.approx(GRID[-1])


def test_short_record_fails():
    short = GRID[GRID < 3e-9]
    data = {name: values[: len(short)] for name, values in columns(square(1e-9, PERIOD), square(1e-9, PERIOD)).items()}
    with pytest.raises(RecordError):
        startup.measure(short, data)


def write(folder, name, lo0, ip):
    data = columns(lo0, ip)
    table = np.column_stack([value for column in startup.COLUMNS for value in (GRID, data[column])])
    np.savetxt(folder / name, table[::4])


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "startup.py"), "--dir", str(folder)],
                          capture_output=True, text=True)


def test_script_prints_both_power_ups(tmp_path):
    write(tmp_path, "startup_ramp.txt", square(1.5e-9, PERIOD), square(1.7e-9, PERIOD))
    still = np.full_like(GRID, SUPPLY)
    write(tmp_path, "startup_step.txt", still, still)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["lo_period_ramp_ps"]) == pytest.approx(408.16, abs=0.05)
    assert float(figures["div_start_ramp_ns"]) == pytest.approx(1.5, abs=0.01)
    assert float(figures["lo_period_step_ps"]) == pytest.approx(2000.0)
    assert float(figures["div_start_step_ns"]) == pytest.approx(8.0, abs=0.01)


def test_script_fails_on_a_missing_record(tmp_path):
    write(tmp_path, "startup_ramp.txt", square(1.5e-9, PERIOD), square(1.7e-9, PERIOD))
    result = run(tmp_path)
    assert result.returncode == 1
    assert "startup_step.txt" in result.stderr


def test_script_fails_on_a_garbled_record(tmp_path):
    write(tmp_path, "startup_ramp.txt", square(1.5e-9, PERIOD), square(1.7e-9, PERIOD))
    write(tmp_path, "startup_step.txt", square(1.5e-9, PERIOD), square(1.7e-9, PERIOD))
    with open(tmp_path / "startup_step.txt", "a") as record:
        record.write("8e-9 garbled\n")
    result = run(tmp_path)
    assert result.returncode == 1
    assert "unparsed" in result.stderr


def test_script_reads_the_held_start_alone(tmp_path):
    write(tmp_path, "startup_held.txt", square(2.0e-9, PERIOD), square(2.2e-9, PERIOD))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "startup.py"), "--runs", "held",
                             "--dir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(figures) == {"lo_period_held_ps", "div_start_held_ns"}
    assert float(figures["div_start_held_ns"]) == pytest.approx(2.0, abs=0.01)
