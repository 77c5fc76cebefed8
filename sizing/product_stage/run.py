#!/usr/bin/env python3
"""Pulse widths of a tried cell with the 25 % product in its power stage"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
PERIOD = 408.163e-12

# Locked corners, with the LO edge that the quad bench gives at each
CORNERS = {
    "typ": {"mos": "tt", "passive": "typ", "vdd": 1.20, "temp": 27, "edge": 33.2e-12},
    "slow": {"mos": "ss", "passive": "wcs", "vdd": 1.08, "temp": 85, "edge": 47.9e-12},
    "fast": {"mos": "ff", "passive": "bcs", "vdd": 1.32, "temp": -20, "edge": 24.1e-12},
}

# Data segments: I alone, Q alone, both, then none
DATA_EDGES = [0.5e-9, 3.766e-9, 7.03e-9, 10.3e-9]
WINDOWS = {"I": (1.6e-9, 3.7e-9), "Q": (4.9e-9, 7.0e-9), "both": (8.1e-9, 10.2e-9)}
TRACES = ["x8.bottom_p", "x8.bottom_n", "x1.bottom_p", "x1.bottom_n", "x8.gate_ap", "x8.gate_bp"]


def deck(files, corner, overrides):
    """Weight-8 and weight-1 cells on one output pair, sign state 00, bench LO lines"""
    c = CORNERS[corner]
    edge = 30e-12
    on, change, both, off = DATA_EDGES
    data_i = f"pwl(0 0 {on} 0 {on + edge} {{vdd}} {change} {{vdd}} {change + edge} 0 {both} 0 {both + edge} {{vdd}} {off} {{vdd}} {off + edge} 0)"
    data_q = f"pwl(0 0 {change} 0 {change + edge} {{vdd}} {off} {{vdd}} {off + edge} 0)"
    extra = " ".join(f"{key}={value}" for key, value in overrides.items())
    lines = [
        f"product stage cell, {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['mos']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['passive']}",
        f".lib {MODELS}/cornerRES.lib res_{c['passive']}",
        f".temp {c['temp']}",
        *[f".include {path}" for path in files],
        f".param vdd={c['vdd']} ramp={c['edge'] / 0.8} period={PERIOD} lo_start=0.3n",
        "Vdd vdd 0 {vdd}",
        "Vcm vcm 0 {0.45*vdd}",
    ]
    for phase, fraction in (("lo0", 0), ("lo90", 0.25), ("lo180", 0.5), ("lo270", 0.75)):
        lines.append(f"V{phase} {phase} 0 pulse(0 {{vdd}} {{lo_start+{fraction}*period-ramp/2}} {{ramp}} {{ramp}} {{period/2-ramp}} {{period}})")
    for line, phase in (("ip", "lo0"), ("qp", "lo270"), ("in", "lo180"), ("qn", "lo90")):
        lines += [f"R{line} {phase} {line} 50", f"C{line} {line} 0 40f"]
    lines += [
        f"Vdi source_i 0 {data_i}", "Rdi source_i d_i 50",
        f"Vdq source_q 0 {data_q}", "Rdq source_q d_q 50",
        f"X8 vdd 0 d_i d_q ip qp in qn outp outn dac_cell weight=8 {extra}",
        f"X1 vdd 0 d_i d_q ip qp in qn outp outn dac_cell weight=1 {extra}",
        "* Rest of the array and the load, lumped",
        "CLP outp vcm 3.3p", "RLP outp vcm 40", "CLN outn vcm 3.3p", "RLN outn vcm 40",
        ".option method=trap klu",
        ".control", "set num_threads=1", "tran 2p 11n 0 4p",
        "wrdata traces.txt " + " ".join(f"v({node})" for node in TRACES) + " i(vdd)",
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def pulses(t, v, level):
    """High intervals of v at level, interpolated"""
    high = v > level
    index = np.nonzero(high[1:] != high[:-1])[0]
    times = [(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]), bool(high[i + 1])) for i in index]
    return [(a[0], b[0]) for a, b in zip(times, times[1:]) if a[1] and not b[1]]


def report(data, corner):
    vdd = CORNERS[corner]["vdd"]
    t = data[:, 0]
    for k, name in enumerate(["w8 p", "w8 n", "w1 p", "w1 n"]):
        v = data[:, 2 * k + 1]
        width, centre = {}, {}
        for segment, (start, stop) in WINDOWS.items():
            found = [(a, b) for a, b in pulses(t, v, vdd / 2) if a > start and b < stop]
            if found:
                width[segment] = np.mean([b - a for a, b in found]) * 1e12
                phase = np.exp(2j * np.pi * np.array([(a + b) / 2 for a, b in found]) / PERIOD)
                centre[segment] = np.angle(np.mean(phase)) / (2 * np.pi) * PERIOD * 1e12
        if len(width) < 3:
            peaks = [max(v[(t > a) & (t < b)]) for a, b in WINDOWS.values()]
            print(f"{name}: pulses missing, peaks {', '.join(f'{p:.2f}' for p in peaks)} V")
            continue
        error = max(abs(width["I"] - PERIOD * 1e12 / 4), abs(width["Q"] - PERIOD * 1e12 / 4), abs(width["both"] - PERIOD * 1e12 / 2))
        d = width["both"] - width["I"] - width["Q"]
        wrap = lambda x: (x + PERIOD * 1e12 / 2) % (PERIOD * 1e12) - PERIOD * 1e12 / 2
        shift = (wrap(centre["both"] - centre["I"]) + wrap(centre["both"] - centre["Q"])) / 2
        print(f"{name}: I {width['I']:.1f} Q {width['Q']:.1f} both {width['both']:.1f} ps, width error {error:.1f}, D {d:.1f}, centre {shift:.2f} ps")
    start, stop = WINDOWS["I"]
    for k, name in ((4, "gate_ap"), (5, "gate_bp")):
        inside = (t > start) & (t < stop)
        print(f"w8 {name} high for {np.mean(data[inside, 2 * k + 1] > vdd / 2) * 100:.1f} % of the I segment")
    inside = (t > start) & (t < stop)
    current = data[inside, 2 * len(TRACES) + 1]
    print(f"supply of both cells, I alone: {-np.trapezoid(current, t[inside]) / (stop - start) * vdd * 1e3:.2f} mW")


def simulate(folder, text):
    """Run a deck in its folder beside the kit's .spiceinit and return its traces"""
    (folder / "deck.spice").write_text(text)
    spiceinit = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "traces.txt").exists():
        sys.exit(f"ngspice failed, see {folder / 'ngspice.log'}")
    return np.loadtxt(folder / "traces.txt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", help="cell files to include")
    parser.add_argument("--corner", choices=CORNERS, required=True)
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="cell parameter")
    args = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in args.set)

    # Write and run the deck
    files = [Path(name).resolve() for name in args.files]
    folder = ROOT / "build" / "product_stage" / "_".join([path.stem for path in files] + [args.corner])
    folder.mkdir(parents=True, exist_ok=True)
    print(f"running {' '.join(args.files)} at {args.corner} in {folder}", flush=True)
    traces = simulate(folder, deck(files, args.corner, overrides))
    report(traces, args.corner)


if __name__ == "__main__":
    main()
