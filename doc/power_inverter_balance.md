# Balanced power inverter, taken back

The first cell's power inverter has 1.6 um of NMOS and 4.3 um of PMOS a unit, so its pull-up is weaker than its pull-down. Under the full top-plate swing the codes at 45 degrees, where every cell carries merged pulses, come out stronger than the axis codes, which is an array-level C-IMD3 term. Widening the PMOS to 5.43 um a unit (a width ratio of 3.39, the kit's on-resistance ratio at typical) balances the two at typical. The change keeps every device and its order, so the mismatch samples are the same draws.

## What it gave

Every figure is from the schematic, by `signoff sim signoff/txdac.toml BENCH --corner CORNER` (the mismatch samples with `--samples 8`, seeds 1 to 8 as in CI). The first cell's column is from the CI job at commit b33c016, except the codes and cell benches, which did not exist then and were run in the same way as the other column.

| Figure (bench, corner) | First cell, PMOS 4.3 um | PMOS 5.43 um |
|---|---|---|
| C-IMD3, static codes, dBc (codes, typ) | -29.0 | -32.3 |
| C-IMD3, static codes, dBc (codes, fast) | -63.7 | -38.7 |
| Tone, dBm (ssb, typ) | 2.50 | 2.83 |
| Image, dBc (ssb, typ) | -49.0 | -48.6 |
| C-IMD3, dBc (ssb, typ) | -29.2 | -32.4 |
| Tone, dBm (ssb, slow) | -5.46 | -5.24 |
| Image, dBc (ssb, slow) | -38.0 | -37.0 |
| Supply power at full code, mW (fullcode, typ) | 47.8 | 49.1 |
| Peak output power, dBm (fullcode, typ) | 8.79 | 8.89 |
| Cell C-IMD3 estimate, dBc (cell, typ / slow / fast) | -30.7 / -3.0 / -32.5 | -27.4 / -3.0 / -29.3 |
| Image, worst of 8 mismatch samples, dBc (ssb, typ) | -30.04 (sample 7) | -29.94 (sample 7) |

The static codes and the ssb both gain about 3 dB of C-IMD3 at typical, and the ssb row at typical is met with 2.4 dB to spare. At fast the static codes lose 25 dB, because the kit's PMOS is relatively stronger there (an on-resistance ratio of 2.79 against 3.39 at typical), so the pull-up overshoots the balance, but they still meet their -36 dBc row there. The images of the eight mismatch samples read -41.1, -39.0, -31.8, -34.6, -32.5, -39.8, -29.9 and -48.8 dBc.

## Why it was taken back

The image_mismatch row is met by 0.04 dB with the first cell, in sample 7. The balanced inverter moved the nominal image at typical from -49.0 to -48.6 dBc, and sample 7 from -30.04 to -29.94 dBc, past the row. A met row may not be missed, so the array keeps the 4.3 um PMOS. The mismatch sample sits at the limit for reasons in the clock core (the LO buffers and the divider's output buffers carry most of its image power, `doc/image_mismatch.md`), and any change to the array's response moves it by a tenth of a decibel either way. The balanced inverter returns once the clock core's mismatch has margin (design review R39 and R41).
