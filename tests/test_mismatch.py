"""Mismatch runner: gate groups and the ideal-switch image"""

import math
import re
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402

# Ideal phase of each line in quarter periods, per sign state, as the quad bench lists them
PHASES = {"ip": (0, 3, 1, 2), "qp": (3, 0, 2, 1), "in": (2, 1, 3, 0), "qn": (1, 2, 0, 3)}


def line_edges(q_shift_ps=0.0):
    figures = {}
    for index, state in enumerate(("00", "10", "01", "11")):
        for line, phases in PHASES.items():
            shift = q_shift_ps if line in ("qp", "qn") else 0.0
            rise = (phases[index] * mismatch.PERIOD_PS / 4 + shift) % mismatch.PERIOD_PS
            figures[f"{line}_rise_s{state}_ps"] = rise
            figures[f"{line}_fall_s{state}_ps"] = (rise + mismatch.PERIOD_PS / 2) % mismatch.PERIOD_PS
    return figures


def test_ideal_lines_give_no_image():
    print("ideal line edges in all four sign states")
    assert max(mismatch.image_ratios(line_edges())) < 1e-9


def test_quadrature_error_gives_pi_dt_over_t():
    print("Q lines 1 ps late: the image must be pi dt / T")
    expected = math.pi * 1.0 / mismatch.PERIOD_PS
    for ratio in mismatch.image_ratios(line_edges(1.0)):
        assert abs(ratio / expected - 1) < 0.01


def test_groups_mask_only_their_devices(tmp_path):
    print("masking the divider buffers: every other clock-core MOS drawn without mismatch")
    mismatch.mask_netlists("divider_buffers", tmp_path, ROOT / "spice")
    divider = (tmp_path / "spice" / "divider.spice").read_text().splitlines()
    selector = (tmp_path / "spice" / "phase_selector.spice").read_text().splitlines()
    for line in divider + selector:
        if not mismatch.MOS.match(line):
            continue
        buffer_device = line.startswith(("XMN1LO", "XMP1LO", "XMN2LO", "XMP2LO", "XMN3LO", "XMP3LO"))
        assert ("mm_ok=0" in line) != buffer_device, line


def test_every_divider_mos_in_one_group():
    print("divider latches and buffers together hold every divider MOS once")
    lines = [line for line in (ROOT / "spice" / "divider.spice").read_text().splitlines() if mismatch.MOS.match(line)]
    latches = mismatch.GROUPS["divider_latches"][1]
    buffers = mismatch.GROUPS["divider_buffers"][1]
    for line in lines:
        assert bool(re.match(latches, line)) != bool(re.match(buffers, line)), line
