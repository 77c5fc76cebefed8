#!/usr/bin/env python3
"""High time of the pulse at each stage of the first cell's chain, per data segment"""

import argparse
import re
import sys

import numpy as np

import run

NODES = ["i_p_n", "drive_p", "p1", "p2", "p3", "p4", "gate_p", "bottom_p"]

# Front-end sizes of the first cell turned into parameters: pattern, replacement, expected count
SIZES = [
    (r"\.subckt cell_nand2 vdd vss a b y\n", ".subckt cell_nand2 vdd vss a b y wn=0.5u wp=1.2u\n", 1),
    (r"(XM[AB][12] \S+ [ab] \S+ vss sg13_lv_nmos) w=0\.5u l=0\.13u ng=1 as=\S+ ad=\S+ ps=\S+ pd=\S+",
     r"\1 w={wn} l=0.13u ng=1 as={0.2u*wn} ad={0.2u*wn} ps={wn+0.5u} pd={wn+0.5u}", 4),
    (r"(XP[AB] y [ab] vdd vdd sg13_lv_pmos) w=1\.2u l=0\.13u ng=1 as=\S+ ad=\S+ ps=\S+ pd=\S+",
     r"\1 w={wp} l=0.13u ng=1 as={0.34u*wp} ad={0.34u*wp} ps={2*wp+0.68u} pd={2*wp+0.68u}", 2),
    (r"(\.subckt dac_cell .* weight=1)\n", r"\1 p1n=0.5u p1p=1.2u n2n=0.5u n2p=1.2u n3p=1.1u\n", 1),
    (r"(drive_[pn]) cell_nand2\n", r"\1 cell_nand2 wn={n2n} wp={n2p}\n", 2),
    (r"(XP1 vdd vss drive_p p1|XN1 vdd vss drive_n n1) cell_inv wn=0\.5u wp=1\.2u", r"\1 cell_inv wn={p1n} wp={p1p}", 2),
    (r"(_[pn]_n) cell_nand3\n", r"\1 cell_nand3 pwidth={n3p}\n", 4),
]


def sized_first_cell(text):
    """The first cell with its NAND3 PMOS, NAND2 and first driver sizes as parameters"""
    for pattern, replacement, expected in SIZES:
        text, count = re.subn(pattern, replacement, text)
        if count != expected:
            sys.exit(f"stages: {count} matches of {pattern!r} in the cell, {expected} expected")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=run.CORNERS, required=True)
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="p1n, p1p (first driver), n2n, n2p (NAND2), n3p (NAND3 PMOS)")
    args = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in args.set)

    # Write the sized cell and the deck with the chain nodes of the weight-8 and weight-1 cells
    tag = "_".join(["first_cell", args.corner] + [f"{k}{v}" for k, v in overrides.items()])
    folder = run.ROOT / "build" / "product_stage" / tag
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "first_cell_sized.spice"
    cell.write_text(sized_first_cell((run.ROOT / "spice" / "dac_cell.spice").read_text()))
    traces = "wrdata traces.txt " + " ".join(f"v(x{w}.{n})" for w in (8, 1) for n in NODES)
    deck = "\n".join(traces if line.startswith("wrdata") else line
                     for line in run.deck([cell], args.corner, overrides).splitlines())

    # Run it and print the high time per period of every node in every segment
    print(f"running the first cell at {args.corner} in {folder}", flush=True)
    data = run.simulate(folder, deck + "\n")
    t = data[:, 0]
    level = run.CORNERS[args.corner]["vdd"] / 2
    for index, weight in enumerate((8, 1)):
        for segment, (start, stop) in run.WINDOWS.items():
            inside = (t > start) & (t < stop)
            cells = []
            for k, node in enumerate(NODES):
                v = data[inside, 2 * (index * len(NODES) + k) + 1]
                cells.append(f"{node} {np.mean(v > level) * run.PERIOD * 1e12:5.1f}")
            print(f"weight {weight}, {segment:4s} high ps a period: " + "  ".join(cells))


if __name__ == "__main__":
    main()
