#!/usr/bin/env python3
"""Device lists for the quad and cell testbenches"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "clock_core.spice"
CORE_INSTANCE = "xcore"
# Ports of clock_core as the quad testbench connects them
CORE_PORTS = {"vdd": "vdd_core", "vss": "vss", "clk_p": "clk_p", "clk_n": "clk_n",
              "sign_i": "sign_i", "sign_q": "sign_q", "ip": "ip", "qp": "qp", "in": "in", "qn": "qn"}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

CELL = ROOT / "spice" / "dac_cell.spice"
# Measured cells of the cell testbench and the nets on their ports
CELL_PORTS = ("vdd", "vss", "d_i", "d_q", "ip", "qp", "in", "qn", "outp", "outn")
CELL_INSTANCES = {
    "xw8": ("vdd_cell", "0", "di_8", "dq_8", "ip", "qp", "in", "qn", "outp", "outn"),
    "xw4": ("vdd_cell", "0", "di_4", "dq_4", "ip_end", "qp_end", "in_end", "qn_end", "outp", "outn"),
    "xw2": ("vdd_cell", "0", "di_2", "dq_2", "ip_end", "qp_end", "in_end", "qn_end", "outp", "outn"),
    "xw1": ("vdd_cell", "0", "di_1", "dq_1", "ip_end", "qp_end", "in_end", "qn_end", "outp", "outn"),
}
# Two-terminal kit parts inside a cell, taken as one terminal pair
TWO_TERMINAL = ("cap_cmim", "cparasitic")


def read_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def split_words(line):
    """Words of a netlist line, with a braced expression kept whole even if it holds spaces."""
    words = []
    depth = 0
    for word in line.split():
        if depth > 0:
            words[-1] += " " + word
        else:
            words.append(word)
        depth += word.count("{") - word.count("}")
    return words


def read_subcircuits(paths):
    subcircuits = {}
    name = None
    for path in paths:
        for line in read_lines(path):
            words = split_words(line)
            if words[0].lower() == ".subckt":
                name = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                subcircuits[name] = {"ports": ports, "lines": [], "file": path.name}
            elif words[0].lower() == ".ends":
                name = None
            elif name is not None and not words[0].startswith("."):
                subcircuits[name]["lines"].append(words)
    return subcircuits


def core_devices():
    includes = [CORE.parent / line.split()[1] for line in read_lines(CORE)
                if line.split()[0].lower() == ".include"]
    subcircuits = read_subcircuits(includes + [CORE])
    core = subcircuits["clock_core"]
    core_map = dict(zip(core["ports"], [CORE_PORTS[port] for port in core["ports"]]))

    def core_net(net):
        return core_map.get(net, f"{CORE_INSTANCE}.{net}")

    devices = []
    for words in core["lines"]:
        instance, subcircuit = words[0].lower(), words[-1]
        if subcircuit not in subcircuits:
            sys.exit(f"core_devices: unknown subcircuit {subcircuit} in clock_core")
        block = subcircuits[subcircuit]
        block_map = dict(zip(block["ports"], [core_net(net) for net in words[1:-1]]))
        for device in block["lines"]:
            model = next((word for word in device if word in MOS_MODELS), None)
            if model is None:
                # Wire loads carry no device voltage; any other part would go unmeasured, so stop
                if any(word in TWO_TERMINAL for word in device):
                    continue
                sys.exit(f"core_devices: {device[0]} in {block['file']} is neither a MOS nor a wire load")
            if device.index(model) != 5:
                sys.exit(f"core_devices: cannot read terminals of {device[0]} in {block['file']}")
            nets = [block_map.get(net, f"{CORE_INSTANCE}.{instance}.{net}") for net in device[1:5]]
            devices.append((f"{CORE_INSTANCE}.{instance}.{device[0].lower()}", nets))
    return devices


def flatten(subcircuits, name, net_map, prefix):
    """Every MOS and two-terminal part below one subcircuit instance, with its nets as saved vectors."""
    block = subcircuits[name]
    devices = []
    for words in block["lines"]:
        instance = words[0].lower()
        names = [index for index, word in enumerate(words[1:], 1) if "=" not in word]
        if not names:
            sys.exit(f"core_devices: cannot read {words[0]} in {block['file']}")
        model = words[names[-1]]
        nets = [net_map.get(net, f"{prefix}.{net}".lower()) for net in words[1:names[-1]]]
        path = f"{prefix}.{instance}"
        if model in MOS_MODELS:
            if len(nets) != 4:
                sys.exit(f"core_devices: cannot read terminals of {words[0]} in {block['file']}")
            devices.append((path, nets))
        elif model in TWO_TERMINAL:
            if len(nets) != 2:
                sys.exit(f"core_devices: cannot read terminals of {words[0]} in {block['file']}")
            devices.append((path, nets))
        elif model in subcircuits:
            ports = subcircuits[model]["ports"]
            if len(ports) != len(nets):
                sys.exit(f"core_devices: {words[0]} in {block['file']} has {len(nets)} nets for {len(ports)} ports")
            devices += flatten(subcircuits, model, dict(zip(ports, nets)), path)
        else:
            sys.exit(f"core_devices: unknown part {model} of {words[0]} in {block['file']}")
    return devices


def cell_devices(netlist=CELL):
    """Every device of the measured cells of the cell testbench."""
    subcircuits = read_subcircuits([pathlib.Path(netlist)])
    if "dac_cell" not in subcircuits:
        sys.exit(f"core_devices: no dac_cell in {netlist}")
    if tuple(subcircuits["dac_cell"]["ports"]) != CELL_PORTS:
        sys.exit(f"core_devices: dac_cell ports {subcircuits['dac_cell']['ports']} are not {list(CELL_PORTS)}")
    devices = []
    for instance, nets in CELL_INSTANCES.items():
        devices += flatten(subcircuits, "dac_cell", dict(zip(CELL_PORTS, nets)), instance)
    return devices


def terminal_pairs(devices):
    pairs = {}
    for name, nets in devices:
        for first in range(len(nets)):
            for second in range(first + 1, len(nets)):
                pair = tuple(sorted((nets[first], nets[second])))
                if pair[0] != pair[1] and pair not in pairs:
                    pairs[pair] = name
    return pairs


def vector(net):
    return "0" if net in ("0", "gnd") else f"v({net})"


def write_lists(devices, saves, pairs_path, bench, figure, group_of, what, source):
    pairs = terminal_pairs(devices)
    nets = sorted({net for pair in pairs for net in pair})
    print(f"core_devices: {len(devices)} {what}, {len(nets)} nets, {len(pairs)} terminal pairs")
    header = f"* Generated by benches/core_devices.py from {source}, do not edit\n"

    # Write the saves
    with open(saves, "w") as out:
        out.write(header)
        out.write(".control\n")
        for net in nets:
            if vector(net) != "0":
                out.write(f"save {vector(net)}\n")
        out.write(".endc\n")

    # Write the per-pair maxima, each preset so an unsaved net stops the deck
    with open(pairs_path, "w") as out:
        out.write(header)
        out.write(".control\n")
        out.write(f"let {figure}_v = 0\n")
        out.write(f"set {figure}_pair = none\n")
        groups = sorted({group_of(name) for name in pairs.values()})
        for group in groups:
            out.write(f"let vmax_{group}_v = 0\n")
        for (first, second), name in pairs.items():
            group = group_of(name)
            out.write("let pair_v = -1\n")
            out.write(f"let pair_v = vecmax(abs({vector(first)} - {vector(second)}))\n")
            out.write("if pair_v < 0\n")
            out.write(f"  echo {bench}: no voltage for {first} or {second}\n")
            out.write("  quit 1\n")
            out.write("end\n")
            out.write(f"if pair_v > vmax_{group}_v\n")
            out.write(f"  let vmax_{group}_v = pair_v\n")
            out.write("end\n")
            out.write(f"if pair_v > {figure}_v\n")
            out.write(f"  let {figure}_v = pair_v\n")
            out.write(f"  set {figure}_pair = \"{name} {first} {second}\"\n")
            out.write("end\n")
        out.write(f"echo {bench}: terminal pairs of {len(devices)} {what}, worst ${figure}_pair\n")
        for group in groups:
            out.write(f"echo vmax_{group}_v = $&vmax_{group}_v\n")
        out.write(f"echo {figure}_v = $&{figure}_v\n")
        out.write(".endc\n")
    print(f"core_devices: wrote {saves} and {pairs_path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--block", choices=["core", "cell"], default="core")
    parser.add_argument("--netlist", default=str(CELL), help="dac_cell netlist (cell only)")
    parser.add_argument("--saves")
    parser.add_argument("--pairs")
    args = parser.parse_args()

    # Clock core of the quad testbench
    if args.block == "core":
        write_lists(core_devices(), args.saves or str(ROOT / "benches" / "quad_core_saves.spice"),
                    args.pairs or str(ROOT / "benches" / "quad_core_pairs.spice"), "quad", "vmax_core",
                    lambda name: name.split(".")[1], "clock-core MOS",
                    "spice/clock_core.spice and its blocks")
        return

    # Measured cells of the cell testbench, by weight
    write_lists(cell_devices(args.netlist), args.saves or str(ROOT / "benches" / "cell_saves.spice"),
                args.pairs or str(ROOT / "benches" / "cell_pairs.spice"), "cell", "vmax_cell",
                lambda name: "cell_" + name.split(".")[0][1:], "cell devices",
                "spice/dac_cell.spice for the measured cells of benches/cell.spice")


if __name__ == "__main__":
    main()
