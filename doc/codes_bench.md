# Codes bench

The codes bench (`benches/codes.spice`) holds each of the 16 codes of the ssb record on the whole array with the balun into 50 ohm, and reads the static image and C-IMD3 from the output phasor of each code. It carries the array-level terms that the short cell deck lacks, the power stage under the full top-plate swing and the real line load, and leaves out the dynamic terms of the ssb bench, the data and sign changes between codes. The difference between the ssb figures and the codes figures of one circuit is therefore the dynamic part.

## How it runs

The logic steps through the ssb code table (`build/codes/ssb.txt`) with a baseband clock of five LO periods, so each code is held for five LO periods, and its outputs reach the array through the kit buffers as in the whole-circuit benches. The LO lines come from bench phase sources through 50 ohm and the LO buffer block, and the bench swaps the phases between the lines as the sign map gives them, when the logic's sign lines cross mid-swing. The top-plate bias starts at its settled value.

The deck finds the first code at the cells from the first rise of the I magnitude's bit 0 behind its data_delay (code 45 after the reset rows), and writes that time and the hold to `codes_window.txt`. `model/spectrum.py --bench codes` takes the fundamental at 2.45 GHz of the load voltage over the last two LO periods of each hold, against absolute time, and takes code 0 from its second hold, because the first pass starts the array from rest. The 16-point FFT of the phasors gives the tone in bin +1, the image in bin -1 and C-IMD3 in bin -3, as the array model does for the cells' phasors. The run is 44.5 ns and costs about 8 CPU minutes at typical.

## Figures

Every figure comes from the schematic, by `signoff sim signoff/txdac.toml codes` at the corner.

| Cell in the array | Corner | Tone, dBm | Image, dBc | C-IMD3, dBc |
|---|---|---|---|---|
| First cell | typ | 2.58 | -61.8 | -29.0 |
| First cell | slow | -5.53 | -32.1 | -2.8 |
| First cell | fast | 3.50 | -62.4 | -63.7 |
| First cell, power PMOS 5.43 um a unit | typ | 2.92 | -61.8 | -32.3 |
| First cell, power PMOS 5.43 um a unit | fast | 3.68 | -65.1 | -38.7 |

The first cell's phasors of the codes at typical show the pattern of the third design review: the 45-degree codes come out 4.5 % stronger, against their ideal magnitude, than the axis codes, and the codes with Q as the larger part about 1.5 % weaker than those with I, with the order swapped between quadrants. At slow the single pulses die (`doc/slow_corner.md`), and the axis codes carry almost no carrier. Equal pull-up and pull-down in the power inverter (5.43 um against 1.6 um a unit) moved C-IMD3 at typical by 3.3 dB, but at fast it reversed the pattern, the axis codes coming out about 4 % stronger than the 45-degree codes, and cost 25 dB there. That cell is not in the array (`doc/power_inverter_balance.md`). The row codes_cimd3 holds the figure to -36 dBc at every corner and is open at typical and slow.
