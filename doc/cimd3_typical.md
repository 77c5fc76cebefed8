# C-IMD3 at typical with the new load

## Failure

With the new top-plate bias, the 2 pF shunt capacitors returned to vcm and the balun retuned to the array's 1.82 pF, the ssb bench at typical reads a C-IMD3 of -29.2 dBc, past the -30 dBc row, where the first cell had read -32.0 dBc in the CI job at commit 5480f75. The row already stood open for the slow corner, so CI does not fail on it, but typical is now unmet as well.

## Cause

Two ssb runs at typical on the schematic, with the same cell, data_delay, baseband clock edge (1.158 ns) and integration setting (trapezoidal, 10 ps cap), differ only in dac_array and the balun:

| Array and balun | Tone, dBm | Image, dBc | C-IMD3, dBc | Source |
|---|---|---|---|---|
| First bias (0.42 vdd, 3.8 pF), 1 pF shunt to vss, first balun | 1.50 | -48.72 | -31.91 | `signoff sim signoff/txdac.toml ssb --corner typ` with the first array's two files |
| New bias (0.45 vdd, 68 pF), 2 pF shunt to vcm, retuned balun | 2.50 | -48.96 | -29.21 | CI job at commit a14cb25 |

So the new load costs 2.7 dB of C-IMD3 at typical while it gains 1 dB of tone. The carrier amplitude per LO period in the two records shows the same dips at the sign changes from 1 to 0 (`doc/sign_change_glitch.md`), so those are not the difference. The first cell loses 11 ps of single-pulse width against merged pulses (`doc/cell_pulse_width.md`), and the cell tried next showed that loss growing with the load on the top plates (`doc/cell_local_pulses.md`). The larger swing into the retuned balun is therefore the likely cause, but it was not traced on the cell bench.

## Fix

None yet. The cell's single-pulse loss (D) is what the C-IMD3 budget must hold within 3 ps, and the rebuilt cell has to meet that with the new load. The first array is not taken back, because it leaves the peak output power at slow below 6 dBm and the top-plate bias outside its step and ripple rows.
