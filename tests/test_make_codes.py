"""Tests of the code tables"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import make_codes  # noqa: E402


def rows(text):
    """Data rows of a table as (state, bits, next state)."""
    found = []
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        state, *bits, arrow, following = line.split()
        assert arrow == "->"
        found.append((int(state), "".join(bit.rstrip("s") for bit in bits), int(following)))
    return found


def decode(bits):
    """Reset bit and the two signed codes of one row."""
    def signed(field):
        value = int(field, 2)
        return value - 128 if value > 63 else value
    return bits[0], signed(bits[1:8]), signed(bits[8:15])


def test_bits_are_twos_complement():
    assert make_codes.bits(63) == "0111111"
    assert make_codes.bits(-63) == "1000001"
    assert make_codes.bits(-1) == "1111111"
    assert make_codes.bits(1) == "0000001"


def test_bits_refuse_codes_out_of_range():
    for code in (64, -65):
        with pytest.raises(ValueError):
            make_codes.bits(code)


def test_ssb_codes_at_back_off():
    codes = make_codes.ssb_codes()
    assert codes[0] == (45, 0)
    assert codes[1] == (41, 17)
    assert codes[2] == (32, 32)
    assert codes[4] == (0, 45)
    assert codes[8] == (-45, 0)
    assert codes[12] == (0, -45)


def test_stress_holds_each_worst_code():
    sequence = make_codes.stress_codes(2)
    for code in make_codes.STRESS_CODES:
        index = sequence.index(code)
        assert sequence[index + 1] == code, f"{code} is not held for two cycles"


def test_stress_changes_each_sign_at_full_amplitude_and_back():
    sequence = make_codes.stress_codes(2)
    text = " ".join(f"{i},{q}" for i, q in sequence)
    assert "63,0 -63,0 63,0" in text
    assert "0,63 0,-63 0,63" in text
    # I sign change after (62, 0), Q sign change after (0, 62)
    assert sequence[sequence.index((-63, 0)) - 2] == (62, 0)
    assert sequence[sequence.index((0, -63)) - 2] == (0, 62)
    assert len(sequence) == 2 * len(make_codes.STRESS_CODES) + 6


def test_stress_table_loops_past_reset():
    table = rows(make_codes.code_sets(17, 2)["stress"])
    assert [decode(bits)[0] for _, bits, _ in table[:make_codes.RESET_CYCLES]] == ["0"] * make_codes.RESET_CYCLES
    assert table[-1][2] == make_codes.RESET_CYCLES
    codes = [decode(bits)[1:] for _, bits, _ in table[make_codes.RESET_CYCLES:]]
    assert codes == make_codes.stress_codes(2)


def test_leak_table_switches_once_and_stays():
    table = rows(make_codes.code_sets(16, 2)["leak"])
    codes = [decode(bits)[1:] for _, bits, _ in table[make_codes.RESET_CYCLES:]]
    assert codes == [(0, 0)] * 16 + [(63, 0)]
    last = table[-1]
    assert last[2] == last[0], "the full-scale row must loop on itself"


def test_command_writes_tables(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/make_codes.py"), "--out", str(tmp_path)],
                          capture_output=True, text=True, check=True)
    for name in ("ssb", "fullcode", "leak", "stress"):
        assert (tmp_path / f"{name}.txt").is_file()
        assert f"{name}.txt" in done.stdout


def test_command_refuses_zero_hold(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/make_codes.py"), "--out", str(tmp_path),
                           "--stress-hold", "0"], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "stress.txt").exists()
