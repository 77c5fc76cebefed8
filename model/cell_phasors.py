#!/usr/bin/env python3
"""Cell phasors from the cell testbench"""

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

import array_model
import spectrum

CARRIER_HZ = 2.45e9
PERIOD_S = 1 / CARRIER_HZ
OMEGA = 2 * math.pi * CARRIER_HZ
WEIGHTS = (8, 4, 2, 1)
KINDS = ("I", "Q", "B")

# Windows of benches/cell.spice, in the order it runs them
STATES = ((0, 0), (1, 0), (1, 1), (0, 1))
FIRST_PERIODS = 2
WINDOW_PERIODS = 5
MEASURED_PERIODS = 2
POINTS_PER_PERIOD = 1024

# Supply of the measured cells scaled to the array
MEASURED_UNITS = sum(WEIGHTS)
ARRAY_UNITS = 63

# Ideal single-pulse phasors of state 00, Q leading I by a quarter period
IDEAL_I = cmath.exp(-0.75j * math.pi)
IDEAL_Q = cmath.exp(-0.25j * math.pi)


class BenchError(ValueError):
    """A record or table that can't be measured."""


def read_record(path):
    """Times and named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise BenchError(f"{path}:{number}: {len(words)} columns against {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsed line '{line.strip()[:60]}'") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: the record holds NaN or infinite values")
    times = table[:, 0]
    if np.any(np.diff(times) <= 0):
        raise BenchError(f"{path}: time does not increase from row to row")
    return times, {name: table[:, index] for index, name in enumerate(names[1:], 1)}


def window_start(index):
    return (FIRST_PERIODS + index * WINDOW_PERIODS) * PERIOD_S


def windows():
    """(state, kind, start of the measured periods) of every window."""
    found = []
    for index in range(len(STATES) * len(KINDS)):
        state, kind = STATES[index // len(KINDS)], KINDS[index % len(KINDS)]
        start = window_start(index) + (WINDOW_PERIODS - MEASURED_PERIODS) * PERIOD_S
        found.append((state, kind, start))
    return found


def sample(times, values, start, periods=MEASURED_PERIODS):
    """Values on a uniform grid over whole periods from start, at the middle of each step."""
    stop = start + periods * PERIOD_S
    slack = 1e-6 * PERIOD_S
    if times[0] > start + slack or times[-1] < stop - slack:
        raise BenchError(f"the record ({times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns) does not cover "
                         f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    points = periods * POINTS_PER_PERIOD
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    return grid, np.interp(grid, times, values)


def phasor(times, values, start, periods=MEASURED_PERIODS):
    """Fundamental at the carrier against absolute time, as the peak phasor of v = Re(X exp(j w t))."""
    try:
        return spectrum.fundamental(times, values, start, periods, POINTS_PER_PERIOD)
    except spectrum.RecordError as error:
        raise BenchError(str(error)) from None


def phasor_table(times, columns):
    """Phasor of each measured cell's plate difference in each window, keyed (weight, sign_i, sign_q, kind)."""
    table = {}
    for weight in WEIGHTS:
        name = f"plate_w{weight}"
        if name not in columns:
            raise BenchError(f"no column {name} for the weight-{weight} cell")
        for (sign_i, sign_q), kind, start in windows():
            table[(weight, sign_i, sign_q, kind)] = phasor(times, columns[name], start)
    return table


def ideal_ratio(sign_i, sign_q):
    """Ideal Q / I in a sign state."""
    return 1j * (-1) ** (sign_q - sign_i)


def ideal_rotation(sign_i, sign_q):
    """Ideal B of a sign state against the ideal B of state 00."""
    both = (-1) ** sign_i * IDEAL_I + (-1) ** sign_q * IDEAL_Q
    return both / (IDEAL_I + IDEAL_Q)


def wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


def iq_skew_s(table, weight):
    """Phase of Q against I beyond a quarter period, as time, averaged over the sign states."""
    angles = []
    for sign_i, sign_q in STATES:
        single_i = table[(weight, sign_i, sign_q, "I")]
        single_q = table[(weight, sign_i, sign_q, "Q")]
        if single_i == 0 or single_q == 0:
            raise BenchError(f"no fundamental in a single pulse of weight {weight}, state {sign_i}{sign_q}")
        angles.append(wrap(cmath.phase(single_q / single_i / ideal_ratio(sign_i, sign_q))))
    return sum(angles) / len(angles) / OMEGA


def unit_direction(table, weight):
    """Unit phasor of B with the ideal sign rotation removed, averaged over the sign states."""
    total = 0
    for sign_i, sign_q in STATES:
        both = table[(weight, sign_i, sign_q, "B")]
        if both == 0:
            raise BenchError(f"no fundamental with both channels on in weight {weight}, state {sign_i}{sign_q}")
        total += both / abs(both) / ideal_rotation(sign_i, sign_q)
    if abs(total) == 0:
        raise BenchError(f"the merged phasors of weight {weight} cancel over the sign states")
    return total / abs(total)


def unit_delays_s(table):
    """Per-unit delay of each weight against the first, as time."""
    reference = unit_direction(table, WEIGHTS[0])
    return {weight: -cmath.phase(unit_direction(table, weight) / reference) / OMEGA for weight in WEIGHTS}


def worst_skew_s(skews):
    """The skew of largest magnitude, with its sign."""
    return max(skews.values(), key=abs)


def spread_s(delays):
    return max(delays.values()) - min(delays.values())


def superposition_error(table, weight):
    """Worst abs(B - I - Q) / abs(B) over the sign states."""
    worst = 0
    for sign_i, sign_q in STATES:
        key = (weight, sign_i, sign_q)
        both = table[key + ("B",)]
        worst = max(worst, abs(both - table[key + ("I",)] - table[key + ("Q",)]) / abs(both))
    return worst


def supply_mw(times, columns, state, kind):
    """Average supply power of the measured cells over a window's measured periods, scaled to the array."""
    if "supply_w" not in columns:
        raise BenchError("no column supply_w for the measured cells' supply")
    for window_state, window_kind, start in windows():
        if window_state == state and window_kind == kind:
            _, power = sample(times, columns["supply_w"], start)
            return float(np.mean(power)) * ARRAY_UNITS / MEASURED_UNITS * 1e3
    raise BenchError(f"no window {kind} in state {state}")


def measure(folder):
    """Figures of one cell testbench run, and the table written beside its record."""
    folder = Path(folder)
    times, columns = read_record(folder / "cell_plates.txt")
    print(f"cell_phasors: {len(times)} points, {len(columns)} columns")

    # Tabulate the phasors
    table = phasor_table(times, columns)
    table_path = folder / "cell_phasors.csv"
    array_model.write_table(table, table_path)
    print(f"cell_phasors: wrote {len(table)} phasors to {table_path}")

    # Estimate the array's figures from the table
    estimate = array_model.figures(array_model.read_table(table_path))
    figures = {"cimd3_est_dbc": estimate["cimd3_dbc"], "image_est_dbc": estimate["image_dbc"]}

    # Read the timing terms from the phasors
    skews = {weight: iq_skew_s(table, weight) for weight in WEIGHTS}
    delays = unit_delays_s(table)
    for weight in WEIGHTS:
        figures[f"iq_skew_w{weight}_ps"] = skews[weight] * 1e12
        figures[f"unit_delay_w{weight}_ps"] = delays[weight] * 1e12
        figures[f"superposition_w{weight}_db"] = 20 * math.log10(max(superposition_error(table, weight), 1e-12))
    figures["iq_skew_ps"] = abs(worst_skew_s(skews)) * 1e12
    figures["delay_spread_ps"] = spread_s(delays) * 1e12

    # Scale the supply to the array
    figures["array_supply_i_mw"] = supply_mw(times, columns, (0, 0), "I")
    figures["array_supply_b_mw"] = supply_mw(times, columns, (0, 0), "B")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if not arguments.dir:
        print("cell_phasors: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
        return 1
    try:
        figures = measure(arguments.dir)
    except (ValueError, KeyError) as error:
        print(f"cell_phasors: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
