"""Tests of the spectrum measurement"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import spectrum  # noqa: E402

FC = spectrum.CARRIER_HZ
TONE_HZ = 306.25e6 / 16
RECORD = spectrum.RECORD_S


def amplitude_for(dbm):
    """Peak volts into 50 ohm for a power in dBm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def simulator_times(stop, seed=1):
    """An uneven grid like a simulator's: steps of 0.3 to 6 ps, with clusters of tiny steps at breakpoints."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.3e-12, 6e-12, int(stop / 2e-12) + 1000)
    steps[generator.integers(0, len(steps), 200)] = 1e-16
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return times[: np.searchsorted(times, stop) + 1]


def waveform(times, carrier=0.0, tone=0.0, image=0.0, cimd3=0.0, offset=0.0, harmonic=0.0):
    """Load voltage with the given peak amplitudes at fc, fc + fb, fc - fb, fc - 3 fb, 0 and 3 fc."""
    return (offset
            + carrier * np.cos(2 * np.pi * FC * times + 0.3)
            + tone * np.cos(2 * np.pi * (FC + TONE_HZ) * times + 1.1)
            + image * np.cos(2 * np.pi * (FC - TONE_HZ) * times - 0.7)
            + cimd3 * np.cos(2 * np.pi * (FC - 3 * TONE_HZ) * times + 2.0)
            + harmonic * np.cos(2 * np.pi * 3 * FC * times))


def write_record(path, times, *columns, names=False):
    lines = [" time v(load)" * len(columns)] if names else []
    for index, time in enumerate(times):
        lines.append("".join(f" {time:.10e} {column[index]:.10e}" for column in columns))
    path.write_text("\n".join(lines) + "\n")


# Known levels

def test_one_volt_peak_is_ten_dbm():
    times = simulator_times(70e-9)
    figures = spectrum.fullcode_figures(times, waveform(times, carrier=1.0), 10e-9)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)


def test_ssb_levels():
    times = simulator_times(70e-9)
    tone = amplitude_for(3.0)
    values = waveform(times, carrier=tone * 10 ** (-45 / 20), tone=tone, image=tone * 10 ** (-37 / 20),
                      cimd3=tone * 10 ** (-31 / 20), offset=0.2, harmonic=0.3 * tone)
    figures = spectrum.ssb_figures(times, values, 12.3456e-9)
    assert figures["tone_dbm"] == pytest.approx(3.0, abs=0.02)
    assert figures["image_dbc"] == pytest.approx(-37.0, abs=0.05)
    assert figures["cimd3_dbc"] == pytest.approx(-31.0, abs=0.05)


def test_swapped_sideband_gives_a_positive_image():
    times = simulator_times(70e-9)
    tone = amplitude_for(3.0)
    figures = spectrum.ssb_figures(times, waveform(times, tone=tone * 10 ** (-37 / 20), image=tone), 10e-9)
    assert figures["tone_dbm"] == pytest.approx(-34.0, abs=0.02)
    assert figures["image_dbc"] == pytest.approx(37.0, abs=0.05)


def test_factor_of_two_in_amplitude_is_six_db():
    times = simulator_times(70e-9)
    one = spectrum.ssb_figures(times, waveform(times, tone=0.5, image=0.01), 10e-9)
    two = spectrum.ssb_figures(times, waveform(times, tone=1.0, image=0.01), 10e-9)
    assert two["tone_dbm"] - one["tone_dbm"] == pytest.approx(6.02, abs=0.02)
    assert two["image_dbc"] - one["image_dbc"] == pytest.approx(-6.02, abs=0.05)


def test_bins_are_apart_by_the_tone_frequency():
    times = simulator_times(70e-9)
    powers = spectrum.bin_powers(times, waveform(times, cimd3=1.0), 10e-9)
    assert powers["cimd3"] == pytest.approx(10.0, abs=0.01)
    assert max(powers["carrier"], powers["tone"], powers["image"]) < -50


@pytest.mark.parametrize("zero, full, expected", [(0.01, 1.0, -40.0), (1.0, 0.01, 40.0)])
def test_leak_in_both_orders(zero, full, expected):
    times = simulator_times(140e-9)
    values = np.where(times < 70e-9, waveform(times, carrier=zero), waveform(times, carrier=full))
    figures = spectrum.leak_figures(times, values, 10e-9, 80e-9)
    assert figures["lo_dbc"] == pytest.approx(expected, abs=0.02)


# Reading files

@pytest.mark.parametrize("first, second", [(1.0, 0.25), (0.25, 1.0)])
def test_first_value_column_is_the_load(tmp_path, first, second):
    times = simulator_times(70e-9)
    write_record(tmp_path / "fullcode_load.txt", times, waveform(times, carrier=first), waveform(times, carrier=second))
    (tmp_path / "fullcode_window.txt").write_text("start_ns = 10.0\n")
    figures = spectrum.measure("fullcode", tmp_path)
    assert figures["pout_dbm"] == pytest.approx(spectrum.dbm(first), abs=0.01)


def test_vector_names_and_single_scale(tmp_path):
    times = simulator_times(70e-9)
    values = waveform(times, carrier=1.0)
    write_record(tmp_path / "named.txt", times, values, names=True)
    read_times, columns = spectrum.read_wrdata(tmp_path / "named.txt")
    assert np.allclose(read_times, times, rtol=1e-9) and np.allclose(columns[0], values, rtol=1e-9, atol=1e-12)
    lines = [f" {time:.10e} {value:.10e} {2 * value:.10e}" for time, value in zip(times, values)]
    (tmp_path / "single.txt").write_text("\n".join(lines) + "\n")
    _, columns = spectrum.read_wrdata(tmp_path / "single.txt")
    assert len(columns) == 2 and np.allclose(columns[1], 2 * values, rtol=1e-9, atol=1e-12)


def test_command_line(tmp_path):
    times = simulator_times(70e-9)
    tone = amplitude_for(5.0)
    write_record(tmp_path / "ssb_load.txt", times, waveform(times, tone=tone, image=tone / 100, cimd3=tone / 10))
    (tmp_path / "ssb_window.txt").write_text("start_ns = 15.0\n")
    done = subprocess.run([sys.executable, str(ROOT / "model/spectrum.py"), "--bench", "ssb"], capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, check=False)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.split("\n") if line)
    assert float(printed["tone_dbm"]) == pytest.approx(5.0, abs=0.02)
    assert float(printed["image_dbc"]) == pytest.approx(-40.0, abs=0.05)
    assert float(printed["cimd3_dbc"]) == pytest.approx(-20.0, abs=0.05)


# Refused records

def refusal(tmp_path, bench, load_text, window_text="start_ns = 10.0\nstart2_ns = 80.0\n"):
    if load_text is not None:
        (tmp_path / f"{bench}_load.txt").write_text(load_text)
    if window_text is not None:
        (tmp_path / f"{bench}_window.txt").write_text(window_text)
    done = subprocess.run([sys.executable, str(ROOT / "model/spectrum.py"), "--bench", bench], capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, check=False)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().split("\n")) == 1
    return done.stderr


def good_text(stop=70e-9):
    times = simulator_times(stop)
    return "\n".join(f" {time:.10e} {value:.10e}" for time, value in zip(times, waveform(times, carrier=1.0))) + "\n"


def test_missing_record(tmp_path):
    assert "no such file" in refusal(tmp_path, "ssb", None)


def test_empty_record(tmp_path):
    assert "no data" in refusal(tmp_path, "ssb", "")


def test_garbled_line(tmp_path):
    lines = good_text().split("\n")
    lines[500] = " 1.2e-9 oops"
    assert "unparsed" in refusal(tmp_path, "fullcode", "\n".join(lines))


def test_nan_value(tmp_path):
    lines = good_text().split("\n")
    lines[500] = lines[500].split()[0] + " nan"
    assert "NaN" in refusal(tmp_path, "fullcode", "\n".join(lines))


def test_short_record(tmp_path):
    assert "short of 128 LO periods" in refusal(tmp_path, "ssb", good_text(60e-9))


def test_record_starting_after_window(tmp_path):
    text = "\n".join(good_text().split("\n")[6000:])
    assert "starts at" in refusal(tmp_path, "ssb", text)


@pytest.mark.parametrize("change", ["repeat", "reverse"])
def test_non_increasing_time(tmp_path, change):
    lines = good_text().split("\n")
    lines[700] = lines[699] if change == "repeat" else lines[698]
    assert "does not increase" in refusal(tmp_path, "ssb", "\n".join(lines))


def test_leak_second_record_short(tmp_path):
    assert "short of" in refusal(tmp_path, "leak", good_text(120e-9))


def test_leak_records_overlap(tmp_path):
    assert "overlap" in refusal(tmp_path, "leak", good_text(140e-9), "start_ns = 10.0\nstart2_ns = 40.0\n")


def test_missing_window(tmp_path):
    assert "no such file" in refusal(tmp_path, "ssb", good_text(), None)


def test_window_without_start(tmp_path):
    assert "no start2_ns" in refusal(tmp_path, "leak", good_text(140e-9), "start_ns = 10.0\n")


def test_garbled_window(tmp_path):
    assert "unparsed" in refusal(tmp_path, "ssb", good_text(), "start_ns = ten\n")


@pytest.mark.parametrize("periods", [127.5, 64, 128.3])
def test_non_whole_record(periods):
    times = simulator_times(140e-9)
    with pytest.raises(spectrum.RecordError, match="not a whole number"):
        spectrum.resample(times, waveform(times, carrier=1.0), 10e-9, duration=periods / FC)


def test_whole_record_of_two_tone_periods():
    times = simulator_times(140e-9)
    samples = spectrum.resample(times, waveform(times, tone=1.0), 10e-9, duration=256 / FC)
    assert spectrum.peak_amplitudes(samples)[258] == pytest.approx(1.0, abs=1e-3)


# Held codes

HOLD = 5 / FC


def held_codes(times, tone=1.0, image=0.0, cimd3=0.0, first=3e-9, settle=0.0):
    """Carrier whose phasor steps every hold through the 16-sample record of the given bins, and code 0 again."""
    index = np.clip(np.floor((times - first) / HOLD).astype(int), -1, 17)
    samples = np.arange(16)
    phasors = (tone * np.exp(2j * np.pi * samples / 16) + image * np.exp(-2j * np.pi * samples / 16)
               + cimd3 * np.exp(-6j * np.pi * samples / 16) + 0.3)

    # Start code 0 from rest in the first pass, as the array does
    table = np.concatenate([[0.05, 0.6 * phasors[0]], phasors[1:], [phasors[0], 0.05]])
    phasor = table[index + 1]

    # Perturb the first periods of each hold, which the figures must leave out
    early = ((times - first) % HOLD) < settle
    phasor = np.where(early, phasor * 1.7 + 0.4j, phasor)
    return np.real(phasor * np.exp(2j * np.pi * FC * times))


def test_fundamental_of_a_known_phasor():
    times = simulator_times(5e-9)
    phasor = 0.8 * np.exp(1j * 0.9)
    values = np.real(phasor * np.exp(2j * np.pi * FC * times)) + 0.1
    # Linear interpolation between simulator points of up to 6 ps costs about 0.1 %
    assert spectrum.fundamental(times, values, 1.234e-9) == pytest.approx(phasor, abs=1e-3)


def test_codes_levels_leave_out_the_settling_periods():
    times = simulator_times(45e-9)
    values = held_codes(times, tone=0.5, image=0.5 * 10 ** (-41 / 20), cimd3=0.5 * 10 ** (-36.5 / 20),
                        settle=2.5 / FC)
    figures = spectrum.codes_figures(times, values, 3e-9, HOLD)
    assert figures["tone_dbm"] == pytest.approx(spectrum.dbm(0.5), abs=0.02)
    assert figures["image_dbc"] == pytest.approx(-41.0, abs=0.15)
    assert figures["cimd3_dbc"] == pytest.approx(-36.5, abs=0.15)


def test_codes_swapped_sideband():
    times = simulator_times(45e-9)
    figures = spectrum.codes_figures(times, held_codes(times, tone=0.01, image=0.5), 3e-9, HOLD)
    assert figures["image_dbc"] == pytest.approx(20 * math.log10(50), abs=0.05)


def test_codes_record_past_the_run_fails():
    times = simulator_times(37e-9)
    with pytest.raises(spectrum.RecordError):
        spectrum.codes_figures(times, held_codes(times), 3e-9, HOLD)


def test_codes_hold_of_a_part_period_fails():
    times = simulator_times(45e-9)
    with pytest.raises(spectrum.RecordError):
        spectrum.codes_figures(times, held_codes(times), 3e-9, 4.5 / FC)
