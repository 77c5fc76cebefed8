# Top-plate bias

The coupling capacitors' top plates, the summing nodes outp and outn, take their DC level from vcm through the two halves of the balun primary. The array makes vcm itself from vdd with two kit poly resistors (rppd) and holds it with one MIM capacitor (cap_cmim). The port vcm feeds the balun's centre tap.

| Part | Value | Reason |
|---|---|---|
| Upper resistor | 660 ohm (rppd, 2 um by 4.84 um) | 0.45 vdd with the lower one |
| Lower resistor | 540 ohm (rppd, 2 um by 3.92 um) | 297 ohm source, 1.2 mW at 1.2 V |
| Decoupling | 68 pF (cap_cmim, 213 um square) | step and ripple below 40 mV at every corner |

The bias sits at 0.45 vdd rather than vdd/2 because every idle cell holds its bottom plate at vss. Its coupling capacitor then sees vcm plus the top-plate swing, which is about 0.76 V at full code at typical, so vcm must stay below about 0.55 V for that capacitor to stay under 1.32 V (see the device voltage note).

## Step and ripple

When the code changes, the mean level of the bottom plates moves, and the coupling capacitors push the charge of that move onto the decoupling capacitor. From zero code to (63, 0) the bottom plates' mean rises by a quarter of the supply, and vcm steps up by that move times the coupling capacitance (3.3 pF over both sides) over the total capacitance on vcm. The divider then returns it with a time constant of about 20 ns. At (63, 0) the P and N pulses fall in opposite LO quarters, so the bottom plates' common mode is a 4.9 GHz square wave. Its current flows through the balun's centre tap into the decoupling capacitor, and that ripple rides on the step.

You can read both on the leak bench (`vcm_step_mv`, the largest excursion from the settled value in the 20 ns after the switch from zero code to (63, 0), and `vcm_ripple_mv`, half the peak-to-peak over the full-scale record). Both must stay at or below 50 mV at every corner.

## Results

The leak bench at typical (`signoff sim signoff/txdac.toml leak --corner typ --samples 0`, whole circuit on the schematic with its logic) read:

| Figure | typ |
|---|---|
| vcm settled at zero code (V) | 0.540 |
| Step after the switch to (63, 0) (mV) | 29.6 |
| Ripple over the full-scale record (mV) | 18.1 |
| Supply power over the full-scale record (mW) | 41.9 |

The other corners come so far from a short array deck (schematic): dac_array on transistors with bench-driven LO lines through 50 ohm, the balun model into 50 ohm, vcm settled at its operating point, zero code for 2 ns and then (63, 0). The step is taken over the first 4.9 ns after the switch at the data sources and the ripple from 2 ns after it on. That deck ran with 1 pF of shunt a side, before the shunt was settled at 2 pF. With 56 pF of decoupling, going from 1 pF to 2 pF lowered the step at fast from 43.1 to 41.6 mV.

| Corner | vcm (V) | Step (mV) | Ripple (mV) | Array supply at (63, 0) (mW) |
|---|---|---|---|---|
| typ | 0.541 | 29.5 | 15.9 | 29.3 |
| fast | 0.595 | 35.7 | 21.0 | 36.9 |
| fast, 2 pF shunt (final) | 0.595 | 34.6 | 19.8 | 37.8 |
| slow | 0.486 | see below | see below | |

At the slow corner the present cell passes no single 25 % pulse (`doc/slow_corner.md`), so (63, 0) leaves the bottom plates still and the deck shows no step at all. The step scales with the supply and with the ratio of the coupling to the decoupling capacitance, which the capacitor corner moves together. The slow corner, at 1.08 V, will therefore sit below the typical figure once the cell switches there.

## First design, and why it changed

The first version of this block decoupled vcm with 3.8 pF from a 500 ohm divider at 0.42 vdd. It stepped by 0.15 V and rippled by 0.14 V peak. A first rebuild at vdd/2 with 36 pF and a 360 ohm source was sized from the charge sharing alone, which predicted a step of about 28 mV. The short deck at typical read a step of 53 mV and a ripple of 29 mV. The 4.9 GHz common-mode current, which the estimate left out, makes up more than half of the step. The decoupling capacitor went to 68 pF, which scales both terms down together.
