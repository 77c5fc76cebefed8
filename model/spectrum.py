#!/usr/bin/env python3
"""Spectral figures of the 50 ohm load voltage"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

import array_model

CARRIER_HZ = 2.45e9
LO_PERIODS = 128
RECORD_S = LO_PERIODS / CARRIER_HZ
LOAD_OHM = 50.0
POINTS = 16384
BINS = {"carrier": 128, "tone": 129, "image": 127, "cimd3": 125}


class RecordError(ValueError):
    """A record or window that can't be measured."""


def read_wrdata(path):
    """Times and value columns of an ngspice wrdata file, as (times, [values, ...])."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            # Accept the vector names that wr_vecnames writes, on the first line only
            if number == 1 and not any(_is_number(word) for word in words):
                continue
            raise RecordError(f"{path}:{number}: unparsed line '{line.strip()[:60]}'") from None
    if not rows:
        raise RecordError(f"{path}: no data")
    if len({len(row) for row in rows}) != 1:
        raise RecordError(f"{path}: rows have different numbers of columns")
    table = np.array(rows)
    if table.shape[1] < 2:
        raise RecordError(f"{path}: a time column and a value column are needed")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: the record holds NaN or infinite values")

    # Pairs of time and value columns, or one time column (wr_singlescale)
    times = table[:, 0]
    columns = table.shape[1]
    if columns % 2 == 0 and all(np.array_equal(table[:, index], times) for index in range(2, columns, 2)):
        values = [table[:, index] for index in range(1, columns, 2)]
    else:
        values = [table[:, index] for index in range(1, columns)]
    if len(times) < 2 or np.any(np.diff(times) <= 0):
        raise RecordError(f"{path}: time does not increase from row to row")
    return times, values


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_window(path, names):
    """Start times in seconds from lines such as 'start_ns = 10.0'."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            seconds = float(value) * 1e-9
        except ValueError:
            seconds = math.nan
        if not equals or not name.strip() or not math.isfinite(seconds):
            raise RecordError(f"{path}:{number}: unparsed line '{line.strip()[:60]}'")
        found[name.strip()] = seconds
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return [found[name] for name in names]


def resample(times, values, start, duration=RECORD_S, points=POINTS, multiple=LO_PERIODS):
    """The record from start over duration on a uniform grid of points, by linear interpolation.

    The record must hold a whole number of multiple LO periods: tone periods for a spectrum.
    """
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    periods = duration * CARRIER_HZ
    if not math.isfinite(periods) or periods < 1 or abs(periods - round(periods)) > 1e-6:
        raise RecordError(f"a record of {periods:.6g} LO periods is not a whole number of periods")
    if round(periods) % multiple:
        raise RecordError(f"a record of {round(periods)} LO periods is not a whole number of {multiple} LO periods")
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise RecordError("times and values must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise RecordError("the record holds NaN or infinite values")
    if np.any(np.diff(times) <= 0):
        raise RecordError("time does not increase from point to point")
    # Allow rounding of the printed time at the ends
    slack = 1e-9 * duration
    if start < times[0] - slack:
        raise RecordError(f"the record starts at {times[0] * 1e9:.4f} ns, after the window's start {start * 1e9:.4f} ns")
    if start + duration > times[-1] + slack:
        raise RecordError(f"the record ends at {times[-1] * 1e9:.4f} ns, short of {periods:.0f} LO periods "
                          f"from {start * 1e9:.4f} ns (to {(start + duration) * 1e9:.4f} ns)")
    grid = start + duration * np.arange(points) / points
    return np.interp(grid, times, values)


def fundamental(times, values, start, periods=2, points_per_period=256):
    """Complex peak amplitude at fc over whole LO periods from start, phase referred to time zero."""
    duration = periods / CARRIER_HZ
    points = periods * points_per_period
    samples = resample(times, values, start, duration, points, multiple=1)
    grid = start + duration * np.arange(points) / points
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * CARRIER_HZ * grid)))


def peak_amplitudes(samples):
    """Peak amplitude of each bin of a coherent record (rectangular window)."""
    samples = np.asarray(samples, dtype=float)
    amplitudes = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    amplitudes[0] /= 2
    return amplitudes


def dbm(amplitude):
    if amplitude <= 0:
        raise RecordError("a bin holds exactly zero, so its power has no dBm value")
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD_OHM) / 1e-3)


def bin_powers(times, values, start, points=POINTS):
    """Power in dBm of the carrier, tone, image and C-IMD3 bins of the record from start."""
    amplitudes = peak_amplitudes(resample(times, values, start, RECORD_S, points))
    return {name: dbm(amplitudes[index]) for name, index in BINS.items()}


def ssb_figures(times, values, start):
    powers = bin_powers(times, values, start)
    return {"tone_dbm": powers["tone"],
            "image_dbc": powers["image"] - powers["tone"],
            "cimd3_dbc": powers["cimd3"] - powers["tone"]}


def fullcode_figures(times, values, start):
    return {"pout_dbm": bin_powers(times, values, start)["carrier"]}


def leak_figures(times, values, zero_start, full_start):
    """Carrier at zero code relative to the carrier at full scale, from two records of one run."""
    if full_start < zero_start + RECORD_S and zero_start < full_start + RECORD_S:
        raise RecordError("the zero-code and full-scale records overlap")
    zero = bin_powers(times, values, zero_start)["carrier"]
    full = bin_powers(times, values, full_start)["carrier"]
    return {"lo_dbc": zero - full}


def codes_figures(times, values, first_start, hold):
    """Static image and C-IMD3 from the last two LO periods of each of the 16 held codes, 17 holds in all."""
    # Allow the six digits that a deck prints
    periods = hold * CARRIER_HZ
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 3:
        raise RecordError(f"a hold of {periods:.6g} LO periods is not a whole number of three or more")
    hold = round(periods) / CARRIER_HZ
    window = 2 / CARRIER_HZ

    # Take the first code from the second pass, because the first pass starts it from rest
    holds = [index or array_model.SAMPLES for index in range(array_model.SAMPLES)]
    phasors = [fundamental(times, values, first_start + (index + 1) * hold - window) for index in holds]
    figures = array_model.record_figures(phasors)
    return {"tone_dbm": dbm(math.sqrt(figures["tone"]) / array_model.SAMPLES),
            "image_dbc": figures["image_dbc"],
            "cimd3_dbc": figures["cimd3_dbc"]}


def measure(bench, folder):
    """Figures of one bench from <bench>_load.txt and <bench>_window.txt in folder."""
    folder = Path(folder)
    times, columns = read_wrdata(folder / f"{bench}_load.txt")
    load = columns[0]
    window = folder / f"{bench}_window.txt"
    if bench == "ssb":
        return ssb_figures(times, load, *read_window(window, ["start_ns"]))
    if bench == "fullcode":
        return fullcode_figures(times, load, *read_window(window, ["start_ns"]))
    if bench == "leak":
        return leak_figures(times, load, *read_window(window, ["start_ns", "start2_ns"]))
    if bench == "codes":
        return codes_figures(times, load, *read_window(window, ["start_ns", "hold_ns"]))
    raise RecordError(f"no bench {bench}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", required=True, choices=["ssb", "fullcode", "leak", "codes"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if not arguments.dir:
        print("spectrum.py: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
        return 1
    try:
        figures = measure(arguments.bench, arguments.dir)
    except RecordError as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
