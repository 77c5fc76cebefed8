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


def test_generated_cell_files_current(tmp_path):
    saves = tmp_path / "saves.spice"
    pairs = tmp_path / "pairs.spice"
    subprocess.run([sys.executable, str(ROOT / "benches" / "core_devices.py"), "--block", "cell",
                    "--saves", str(saves), "--pairs", str(pairs)], check=True)
    print("comparing the generated cell device lists with benches/cell_*.spice")
    assert saves.read_text() == (ROOT / "benches" / "cell_saves.spice").read_text()
    assert pairs.read_text() == (ROOT / "benches" / "cell_pairs.spice").read_text()


def test_every_cell_device_listed():
    sys.path.insert(0, str(ROOT / "benches"))
    import core_devices
    devices = core_devices.cell_devices()
    subcircuits = core_devices.read_subcircuits([core_devices.CELL])

    # Count leaf devices through the hierarchy of dac_cell
    def count(name):
        total = 0
        for words in subcircuits[name]["lines"]:
            model = [word for word in words[1:] if "=" not in word][-1]
            if model in core_devices.MOS_MODELS or model in core_devices.TWO_TERMINAL:
                total += 1
            else:
                total += count(model)
        return total

    expected = count("dac_cell") * len(core_devices.CELL_INSTANCES)
    print(f"{len(devices)} devices read, {expected} expected for the measured cells")
    assert len(devices) == expected


def test_cell_instances_match_the_deck():
    sys.path.insert(0, str(ROOT / "benches"))
    import core_devices
    deck = (ROOT / "benches" / "cell.spice").read_text().splitlines()
    found = {}
    for line in deck:
        words = line.split()
        if words and words[0].lower() in core_devices.CELL_INSTANCES:
            found[words[0].lower()] = tuple(words[1:1 + len(core_devices.CELL_PORTS)])
    print(f"measured cells in the deck: {sorted(found)}")
    assert found == core_devices.CELL_INSTANCES
