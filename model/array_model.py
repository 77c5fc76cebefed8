#!/usr/bin/env python3
"""Array model: image and C-IMD3 from the cells' fundamental phasors"""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

WEIGHTS = (8, 4, 2, 1)
SIGN_STATES = ((0, 0), (1, 0), (0, 1), (1, 1))
KINDS = ("I", "Q", "B")
THERMOMETER_CELLS = 7
AMPLITUDE = 44.6
SAMPLES = 16
BINS = {"tone": 1, "image": -1, "cimd3": -3}


class TableError(ValueError):
    """A phasor table that can't be used."""


def round_half_away(value):
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def ssb_codes(amplitude=AMPLITUDE, samples=SAMPLES):
    """The (I, Q) codes of the single-sideband record."""
    return [(round_half_away(amplitude * math.cos(2 * math.pi * n / samples)),
             round_half_away(amplitude * math.sin(2 * math.pi * n / samples)))
            for n in range(samples)]


def cell_bits(magnitude):
    """(weight, bit) of the ten cells for a 6-bit magnitude: seven thermometer cells, then 4, 2 and 1."""
    if not 0 <= magnitude <= 63:
        raise ValueError(f"magnitude {magnitude} is outside 0 to 63")
    thermometer = magnitude >> 3
    cells = [(8, int(index < thermometer)) for index in range(THERMOMETER_CELLS)]
    cells += [(weight, (magnitude >> shift) & 1) for weight, shift in ((4, 2), (2, 1), (1, 0))]
    return cells


def sign_magnitude(code):
    """Sign bit and magnitude as the logic makes them: -64 saturates, zero is sent with sign 0."""
    code = max(code, -63)
    return int(code < 0), abs(code)


def read_table(path):
    """Phasors keyed (weight, sign_i, sign_q, kind) from a CSV with columns weight,sign_i,sign_q,kind,re,im."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    table = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        wanted = ["weight", "sign_i", "sign_q", "kind", "re", "im"]
        if reader.fieldnames != wanted:
            raise TableError(f"{path}: columns {reader.fieldnames}, expected {wanted}")
        for number, row in enumerate(reader, 2):
            try:
                key = (int(row["weight"]), int(row["sign_i"]), int(row["sign_q"]), row["kind"].strip())
                phasor = complex(float(row["re"]), float(row["im"]))
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: unparsed row {dict(row)}") from None
            if not (math.isfinite(phasor.real) and math.isfinite(phasor.imag)):
                raise TableError(f"{path}:{number}: phasor is not finite")
            if key[0] not in WEIGHTS or key[1:3] not in SIGN_STATES or key[3] not in KINDS:
                raise TableError(f"{path}:{number}: unknown key {key}")
            if key in table:
                raise TableError(f"{path}:{number}: {key} given twice")
            table[key] = phasor
    check_table(table)
    return table


def check_table(table):
    """Fail on a table that lacks a weight, a sign state or a kind."""
    missing = [(weight, sign_i, sign_q, kind) for weight in WEIGHTS for sign_i, sign_q in SIGN_STATES
               for kind in KINDS if (weight, sign_i, sign_q, kind) not in table]
    if missing:
        raise TableError(f"phasor table lacks {len(missing)} entries, first {missing[0]}")


def write_table(table, path):
    check_table(table)
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["weight", "sign_i", "sign_q", "kind", "re", "im"])
        for weight in WEIGHTS:
            for sign_i, sign_q in SIGN_STATES:
                for kind in KINDS:
                    phasor = table[(weight, sign_i, sign_q, kind)]
                    writer.writerow([weight, sign_i, sign_q, kind, f"{phasor.real:.9g}", f"{phasor.imag:.9g}"])


def ideal_table(single=1.0):
    """Phasors of ideal 25 % pulses, with single pulses scaled by single against the merged ones."""
    table = {}
    for weight in WEIGHTS:
        for sign_i, sign_q in SIGN_STATES:
            in_phase = (-1) ** sign_i
            quadrature = 1j * (-1) ** sign_q
            table[(weight, sign_i, sign_q, "I")] = single * in_phase
            table[(weight, sign_i, sign_q, "Q")] = single * quadrature
            table[(weight, sign_i, sign_q, "B")] = in_phase + quadrature
    return table


def code_sum(table, code_i, code_q):
    """Output phasor of one code: each cell's I, Q, B or nothing, scaled by its weight."""
    sign_i, magnitude_i = sign_magnitude(code_i)
    sign_q, magnitude_q = sign_magnitude(code_q)
    total = 0j
    for (weight, bit_i), (_, bit_q) in zip(cell_bits(magnitude_i), cell_bits(magnitude_q)):
        if bit_i and bit_q:
            total += weight * table[(weight, sign_i, sign_q, "B")]
        elif bit_i:
            total += weight * table[(weight, sign_i, sign_q, "I")]
        elif bit_q:
            total += weight * table[(weight, sign_i, sign_q, "Q")]
    return total


def record_figures(sums):
    """Tone power and image and C-IMD3 in dBc from the 16 output phasors of the record."""
    spectrum = np.fft.fft(np.asarray(sums, dtype=complex))
    power = np.abs(spectrum) ** 2
    tone = power[BINS["tone"] % len(sums)]
    if tone <= 0:
        raise ValueError("the record has no tone")
    floor = 1e-30 * tone
    return {
        "tone": float(tone),
        "image_dbc": float(10 * np.log10(max(power[BINS["image"] % len(sums)], floor) / tone)),
        "cimd3_dbc": float(10 * np.log10(max(power[BINS["cimd3"] % len(sums)], floor) / tone)),
    }


def figures(table, codes=None):
    """Image and C-IMD3 of the single-sideband record through the array model."""
    check_table(table)
    codes = ssb_codes() if codes is None else codes
    return record_figures([code_sum(table, code_i, code_q) for code_i, code_q in codes])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="CSV of phasors: weight,sign_i,sign_q,kind,re,im")
    args = parser.parse_args()
    try:
        result = figures(read_table(args.table))
    except (TableError, ValueError) as error:
        print(f"array_model: {error}", file=sys.stderr)
        return 1
    print(f"image_dbc = {result['image_dbc']:.2f}")
    print(f"cimd3_dbc = {result['cimd3_dbc']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
