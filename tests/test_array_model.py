"""Tests of the array model"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import array_model  # noqa: E402


def test_ssb_codes_match_the_record():
    codes = array_model.ssb_codes()
    assert [code_i for code_i, _ in codes[:5]] == [45, 41, 32, 17, 0]
    assert codes[4] == (0, 45)
    assert codes[12] == (0, -45)
    assert codes[9] == (-41, -17)


def test_cells_follow_the_magnitude_bits():
    assert array_model.cell_bits(0) == [(8, 0)] * 7 + [(4, 0), (2, 0), (1, 0)]
    assert array_model.cell_bits(45) == [(8, 1)] * 5 + [(8, 0)] * 2 + [(4, 1), (2, 0), (1, 1)]
    assert sum(weight * bit for weight, bit in array_model.cell_bits(63)) == 63
    with pytest.raises(ValueError):
        array_model.cell_bits(64)


def test_sign_magnitude_saturates_and_sends_zero_positive():
    assert array_model.sign_magnitude(-64) == (1, 63)
    assert array_model.sign_magnitude(0) == (0, 0)
    assert array_model.sign_magnitude(-17) == (1, 17)


def test_ideal_pulses_leave_quantization_alone():
    result = array_model.figures(array_model.ideal_table())
    assert result["cimd3_dbc"] == pytest.approx(-55.9, abs=0.2)
    assert result["image_dbc"] < -100


def test_short_single_pulses_give_their_cimd3():
    result = array_model.figures(array_model.ideal_table(single=0.9))
    assert result["cimd3_dbc"] == pytest.approx(-28.2, abs=0.2)
    assert result["image_dbc"] < -100


def test_swapped_i_and_q_put_the_tone_in_the_image_bin():
    table = array_model.ideal_table()
    # Q pulses trailing the I pulses, as with the I and Q lines swapped
    swapped = {key: value.conjugate() for key, value in table.items()}
    right = np.abs(np.fft.fft([array_model.code_sum(table, *code) for code in array_model.ssb_codes()])) ** 2
    wrong = np.abs(np.fft.fft([array_model.code_sum(swapped, *code) for code in array_model.ssb_codes()])) ** 2
    assert wrong[-1] == pytest.approx(right[1])
    assert wrong[1] < 1e-20 * right[1]


def test_quadrature_error_makes_an_image():
    table = array_model.ideal_table()
    # 1 ps of I against Q: image about 20 log10(pi dt / T)
    rotation = np.exp(1j * 2 * np.pi * 2.45e9 * 1e-12)
    for key in table:
        if key[3] == "Q":
            table[key] *= rotation
    for key in table:
        if key[3] == "B":
            weight, sign_i, sign_q, _ = key
            table[key] = table[(weight, sign_i, sign_q, "I")] + table[(weight, sign_i, sign_q, "Q")]
    result = array_model.figures(table)
    assert result["image_dbc"] == pytest.approx(-42.2, abs=0.5)


def test_table_round_trip(tmp_path):
    path = tmp_path / "phasors.csv"
    table = array_model.ideal_table(single=0.95)
    array_model.write_table(table, path)
    assert array_model.read_table(path) == pytest.approx(table)


@pytest.mark.parametrize("prefix", ["4,1,1,", "2,"])
def test_missing_state_or_weight_fails(tmp_path, prefix):
    path = tmp_path / "phasors.csv"
    array_model.write_table(array_model.ideal_table(), path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(prefix)) + "\n")
    with pytest.raises(array_model.TableError):
        array_model.read_table(path)


def test_unparsed_number_fails(tmp_path):
    path = tmp_path / "phasors.csv"
    array_model.write_table(array_model.ideal_table(), path)
    text = path.read_text().replace("8,0,0,I,1,0", "8,0,0,I,1.0x,0")
    assert text != path.read_text()
    path.write_text(text)
    with pytest.raises(array_model.TableError):
        array_model.read_table(path)


def test_command_prints_figures_and_fails_on_no_file(tmp_path):
    path = tmp_path / "phasors.csv"
    array_model.write_table(array_model.ideal_table(single=0.9), path)
    script = ROOT / "model" / "array_model.py"
    printed = subprocess.run([sys.executable, str(script), str(path)], capture_output=True, text=True, check=True)
    assert "cimd3_dbc = -28.19" in printed.stdout
    missing = subprocess.run([sys.executable, str(script), str(tmp_path / "none.csv")], capture_output=True, text=True)
    assert missing.returncode != 0
