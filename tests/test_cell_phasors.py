"""Cell phasors from synthesized plate records"""

import cmath
import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import cell_phasors  # noqa: E402

PERIOD = cell_phasors.PERIOD_S
OMEGA = cell_phasors.OMEGA
WINDOWS = len(cell_phasors.STATES) * len(cell_phasors.KINDS)
STOP = cell_phasors.window_start(WINDOWS)


def known_phasor(weight, state_index, kind):
    """A distinct phasor for every cell, state and kind, with both parts nonzero."""
    magnitude = 0.4 + 0.05 * weight + 0.02 * state_index + {"I": 0.0, "Q": 0.11, "B": 0.27}[kind]
    angle = 0.3 + 0.7 * state_index + {"I": -2.1, "Q": -0.6, "B": -1.4}[kind] + 0.05 * weight
    return cmath.rect(magnitude, angle)


def synthesize(times, weight, phasors=known_phasor):
    """Plate difference holding each window's phasor, with a harmonic, an offset and the settling part."""
    values = np.zeros_like(times)
    for index in range(WINDOWS):
        start = cell_phasors.window_start(index)
        stop = start + cell_phasors.WINDOW_PERIODS * PERIOD
        inside = (times >= start) & ((times < stop) | (index == WINDOWS - 1))
        value = phasors(weight, index // 3, "IQB"[index % 3])
        wave = np.real(value * np.exp(1j * OMEGA * times[inside]))
        wave += 0.2 * np.cos(3 * OMEGA * times[inside] + 0.4) + 0.05
        # A transient in the first period, which the measured periods must leave out
        wave += np.where(times[inside] < start + PERIOD, 0.5, 0.0)
        values[inside] = wave
    return values


def record(path, stop=STOP, drop=None, garble=False, phasors=known_phasor):
    """A wrdata file with uneven time steps, as ngspice writes it."""
    print(f"writing a synthesized record to {path.name}")
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.2e-12, 1.5e-12, int(stop / 0.8e-12) + 100)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    times = np.append(times[times < stop], stop)

    # Put knots either side of every window edge, so the steps between windows stay sharp
    edges = [cell_phasors.window_start(index) for index in range(1, WINDOWS)]
    times = np.unique(np.concatenate([times, edges, [edge - 1e-18 for edge in edges]]))
    times = times[times <= stop]
    names = [f"plate_w{weight}" for weight in cell_phasors.WEIGHTS if weight != drop] + ["supply_w"]
    columns = [synthesize(times, int(name[7:]), phasors) for name in names[:-1]]
    columns.append(np.full_like(times, 2.5e-3))
    lines = [" ".join(["time"] + names)]
    for row, time in enumerate(times):
        lines.append(" ".join(f"{value:.12e}" for value in [time] + [column[row] for column in columns]))
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_phasors_come_back(tmp_path):
    times, columns = cell_phasors.read_record(record(tmp_path / "cell_plates.txt"))
    table = cell_phasors.phasor_table(times, columns)
    print(f"comparing {len(table)} phasors with the synthesized ones")
    assert len(table) == 48
    for (weight, sign_i, sign_q, kind), value in table.items():
        state_index = cell_phasors.STATES.index((sign_i, sign_q))
        expected = known_phasor(weight, state_index, kind)
        assert abs(value - expected) < 2e-4 * abs(expected), (weight, sign_i, sign_q, kind)


def test_half_period_shift_is_seen():
    print("a plate record delayed by half a period must give the negated phasor")
    times = np.linspace(0, STOP, 200001)
    start = cell_phasors.windows()[0][2]
    wave = np.cos(OMEGA * times + 0.5)
    shifted = np.cos(OMEGA * (times - PERIOD / 2) + 0.5)
    assert abs(cell_phasors.phasor(times, wave, start) - cmath.exp(0.5j)) < 1e-4
    assert abs(cell_phasors.phasor(times, shifted, start) + cmath.exp(0.5j)) < 1e-4


def test_table_file_has_every_row(tmp_path):
    times, columns = cell_phasors.read_record(record(tmp_path / "cell_plates.txt"))
    table = cell_phasors.phasor_table(times, columns)
    cell_phasors.array_model.write_table(table, tmp_path / "cell_phasors.csv")
    with open(tmp_path / "cell_phasors.csv") as source:
        rows = list(csv.DictReader(source))
    print(f"{len(rows)} rows in the table")
    assert len(rows) == 48
    assert list(rows[0]) == ["weight", "sign_i", "sign_q", "kind", "re", "im"]
    first = rows[0]
    assert complex(float(first["re"]), float(first["im"])) == pytest.approx(table[(8, 0, 0, "I")], rel=1e-6)


def ideal_table(skews=None, delays=None):
    """Ideal pulses per weight, each cell's Q moved by its skew and every phasor by its delay."""
    skews = skews or {}
    delays = delays or {}
    table = {}
    for weight in cell_phasors.WEIGHTS:
        delay = cmath.exp(-1j * OMEGA * delays.get(weight, 0.0))
        skew = cmath.exp(1j * OMEGA * skews.get(weight, 0.0))
        for sign_i, sign_q in cell_phasors.STATES:
            single_i = (-1) ** sign_i * cell_phasors.IDEAL_I * delay
            single_q = (-1) ** sign_q * cell_phasors.IDEAL_Q * delay * skew
            table[(weight, sign_i, sign_q, "I")] = single_i
            table[(weight, sign_i, sign_q, "Q")] = single_q
            table[(weight, sign_i, sign_q, "B")] = single_i + single_q
    return table


def test_ideal_cells_have_no_skew_or_spread():
    print("ideal pulses, common delay of 250 ps")
    table = ideal_table(delays={weight: 250e-12 for weight in cell_phasors.WEIGHTS})
    for weight in cell_phasors.WEIGHTS:
        assert abs(cell_phasors.iq_skew_s(table, weight)) < 1e-16
        assert cell_phasors.superposition_error(table, weight) < 1e-12
    assert cell_phasors.spread_s(cell_phasors.unit_delays_s(table)) < 1e-16


def test_skew_picks_the_worst_in_both_orders():
    for skews in ({8: 0.2e-12, 4: -0.9e-12, 2: 0.5e-12, 1: 0.0},
                  {8: -0.9e-12, 4: 0.2e-12, 2: 0.0, 1: 0.5e-12}):
        print(f"skews {skews}")
        table = ideal_table(skews=skews)
        found = {weight: cell_phasors.iq_skew_s(table, weight) for weight in cell_phasors.WEIGHTS}
        for weight, skew in skews.items():
            assert found[weight] == pytest.approx(skew, abs=1e-15)
        assert cell_phasors.worst_skew_s(found) == pytest.approx(-0.9e-12, abs=1e-15)


def test_skew_sign_follows_q_against_i():
    print("Q 1 ps early in every state gives +1 ps")
    table = ideal_table(skews={8: 1e-12})
    assert cell_phasors.iq_skew_s(table, 8) == pytest.approx(1e-12, rel=1e-3)


def test_spread_picks_the_extremes_in_both_orders():
    for delays in ({8: 200e-12, 4: 203e-12, 2: 195e-12, 1: 201e-12},
                   {8: 201e-12, 4: 195e-12, 2: 203e-12, 1: 200e-12}):
        print(f"delays {delays}")
        table = ideal_table(delays=delays)
        found = cell_phasors.unit_delays_s(table)
        assert cell_phasors.spread_s(found) == pytest.approx(8e-12, rel=1e-6)
        for weight in cell_phasors.WEIGHTS:
            assert found[weight] == pytest.approx(delays[weight] - delays[8], abs=1e-16)


def test_spread_across_the_phase_wrap():
    print("delays either side of half a period")
    delays = {8: 0.49 * PERIOD, 4: 0.51 * PERIOD, 2: 0.5 * PERIOD, 1: 0.5 * PERIOD}
    found = cell_phasors.unit_delays_s(ideal_table(delays=delays))
    assert cell_phasors.spread_s(found) == pytest.approx(0.02 * PERIOD, rel=1e-6)


def test_supply_scaled_to_the_array(tmp_path):
    times, columns = cell_phasors.read_record(record(tmp_path / "cell_plates.txt"))
    power = cell_phasors.supply_mw(times, columns, (0, 0), "I")
    print(f"supply {power} mW")
    assert power == pytest.approx(2.5 * 63 / 15, rel=1e-9)


def test_missing_window_fails(tmp_path):
    path = record(tmp_path / "cell_plates.txt", stop=STOP - 1.5 * PERIOD)
    times, columns = cell_phasors.read_record(path)
    with pytest.raises(cell_phasors.BenchError, match="short of"):
        cell_phasors.phasor_table(times, columns)


def test_missing_weight_fails(tmp_path):
    times, columns = cell_phasors.read_record(record(tmp_path / "cell_plates.txt", drop=2))
    with pytest.raises(cell_phasors.BenchError, match="weight-2"):
        cell_phasors.phasor_table(times, columns)


def test_garbled_number_fails(tmp_path):
    path = record(tmp_path / "cell_plates.txt", garble=True)
    with pytest.raises(cell_phasors.BenchError, match="unparsed"):
        cell_phasors.read_record(path)


def test_missing_record_fails(tmp_path):
    print("no record in the run folder")
    assert cell_phasors.main.__module__ == "cell_phasors"
    with pytest.raises(cell_phasors.BenchError, match="no such file"):
        cell_phasors.measure(tmp_path)


def test_merged_phasors_of_every_state_share_one_reference():
    print("ideal merged phasors rotate by the sign map")
    rotations = [cell_phasors.ideal_rotation(*state) for state in cell_phasors.STATES]
    assert rotations == [pytest.approx(value) for value in (1, 1j, -1, -1j)]
    assert abs(math.degrees(cmath.phase(cell_phasors.IDEAL_Q / cell_phasors.IDEAL_I)) - 90) < 1e-9


def delayed_ideal_phasor(weight, state_index, kind):
    """Ideal pulses of 1.2 V, every cell 250 ps late."""
    sign_i, sign_q = cell_phasors.STATES[state_index]
    delay = 250e-12
    single_i = (-1) ** sign_i * cell_phasors.IDEAL_I
    single_q = (-1) ** sign_q * cell_phasors.IDEAL_Q
    value = {"I": single_i, "Q": single_q, "B": single_i + single_q}[kind]
    return 1.2 * value * cmath.exp(-1j * OMEGA * delay)


def test_ideal_record_gives_the_quantization_floor(tmp_path):
    record(tmp_path / "cell_plates.txt", phasors=delayed_ideal_phasor)
    figures = cell_phasors.measure(tmp_path)
    print(f"figures of ideal pulses: {figures}")
    assert figures["cimd3_est_dbc"] == pytest.approx(-55.9, abs=0.1)
    assert figures["image_est_dbc"] < -70
    assert figures["iq_skew_ps"] < 0.01
    assert figures["delay_spread_ps"] < 0.01
    assert figures["array_supply_i_mw"] == pytest.approx(10.5, rel=1e-9)
