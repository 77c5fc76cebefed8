"""Deck assembly of the crossed-corner runs"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402


def test_divider_deck_takes_every_corner_line(tmp_path):
    corner = crossings.CORNERS["ff_passives_wcs"]
    text = crossings.divider_deck(ROOT / "benches/divider.spice", corner, tmp_path)
    assert "cornerMOSlv.lib mos_ff" in text
    assert "cornerCAP.lib cap_wcs" in text
    assert "cornerRES.lib res_wcs" in text
    assert ".temp -20" in text
    assert ".param vsup=1.32 " in text
    assert "let vhalf = 0.66" in text
    assert "mos_ss" not in text and "1.08" not in text


def test_divider_deck_refuses_a_changed_deck(tmp_path):
    deck = tmp_path / "divider.spice"
    text = (ROOT / "benches/divider.spice").read_text().replace(".temp 85", ".temp 125")
    deck.write_text(text)
    with pytest.raises(RuntimeError):
        crossings.divider_deck(deck, crossings.CORNERS["ss_cold"], tmp_path)


def test_signoff_deck_gets_corner_supplies_and_root(tmp_path):
    deck = tmp_path / "bench.spice"
    (tmp_path / "part.spice").write_text('.model codes d_state(state_file="$ROOT/table.txt")\n')
    deck.write_text("bench title\n.include part.spice\nvdd vdd 0 {vdd}\n.end\n")
    text = crossings.signoff_deck(deck, crossings.CORNERS["ss_cold"], tmp_path)
    lines = text.splitlines()
    assert lines[0] == "bench title, crossed corner"
    assert ".param vdd=1.08 vdig=1.08" in lines
    assert ".temp -20" in lines
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in lines)
    copy = tmp_path / "rooted_part.spice"
    assert f".include {copy}" in lines
    assert "$ROOT" not in copy.read_text() and str(crossings.ROOT) in copy.read_text()
