"""Generated clock-core device lists match the netlists"""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_generated_files_current(tmp_path):
    saves = tmp_path / "saves.spice"
    pairs = tmp_path / "pairs.spice"
    subprocess.run([sys.executable, str(ROOT / "benches" / "core_devices.py"),
                    "--saves", str(saves), "--pairs", str(pairs)], check=True)
    print("comparing the generated device lists with benches/quad_core_*.spice")
    assert saves.read_text() == (ROOT / "benches" / "quad_core_saves.spice").read_text()
    assert pairs.read_text() == (ROOT / "benches" / "quad_core_pairs.spice").read_text()


def test_every_core_mos_listed():
    sys.path.insert(0, str(ROOT / "benches"))
    import core_devices
    devices = core_devices.core_devices()
    netlist_mos = 0
    for name in ("divider", "phase_selector", "lo_buffer"):
        text = (ROOT / "spice" / f"{name}.spice").read_text()
        netlist_mos += sum(1 for line in text.splitlines()
                           if line.startswith("X") and ("sg13_lv_nmos" in line or "sg13_lv_pmos" in line))
    print(f"{len(devices)} devices read, {netlist_mos} MOS lines in the block netlists")
    assert len(devices) == netlist_mos
