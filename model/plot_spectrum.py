#!/usr/bin/env python3
"""Spectrum plot of a whole-circuit record around the carrier"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spectrum  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="run folder with <bench>_load.txt")
    parser.add_argument("--bench", default="ssb")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    # Measure the coherent record as the post script does
    folder = Path(arguments.dir)
    times, columns = spectrum.read_wrdata(folder / f"{arguments.bench}_load.txt")
    start, = spectrum.read_window(folder / f"{arguments.bench}_window.txt", ["start_ns"])
    samples = spectrum.resample(times, columns[0], start)
    amplitudes = spectrum.peak_amplitudes(samples)

    # Plot bins 112 to 144, 19.14 MHz apart
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    bins = np.arange(112, 145)
    step_mhz = spectrum.CARRIER_HZ / spectrum.LO_PERIODS / 1e6
    offsets = (bins - spectrum.BINS["carrier"]) * step_mhz
    powers = [spectrum.dbm(max(amplitudes[index], 1e-12)) for index in bins]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(offsets, -100, powers, color="tab:blue")
    axes.plot(offsets, powers, "o", color="tab:blue", markersize=3)
    for name in ("tone", "image", "cimd3", "carrier"):
        index = spectrum.BINS[name]
        axes.annotate(name, (offsets[index - 112], powers[index - 112]), textcoords="offset points",
                      xytext=(0, 5), ha="center", fontsize=7)
    axes.set_ylim(-90, max(powers) + 8)
    axes.set_xlabel("offset from 2.45 GHz (MHz)")
    axes.set_ylabel("power into 50 ohm (dBm)")
    axes.set_title(arguments.title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"plot_spectrum: wrote {arguments.out}")


if __name__ == "__main__":
    main()
