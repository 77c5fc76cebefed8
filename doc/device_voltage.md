# Device voltage in the power stage

The coupling capacitors' top plates sit at the centre-tap bias b and swing with the output, while each bottom plate is held at vss or vdd by its power inverter. A cell that stays at vss sees b plus the top-plate swing, and a cell that stays at vdd sees vdd minus b plus the swing. The bias is chosen to balance the two, and every terminal pair of the power stage and the coupling capacitors must stay at or below 1.32 V at the fast corner.

## Result at the fast corner

A testbench of the array with bench-driven LO lines (sign state 00) held the codes (63, 63), (63, 1), (1, 63), (62, 62), (62, 0) and (0, 62) for seven LO periods each at the fast corner. The capacitor voltage shifts one for one with b, so the best b follows from one run:

| Figure | Value |
|---|---|
| Best bias | 0.575 V (0.44 vdd) |
| Worst capacitor voltage at the best bias | 1.58 V |
| Worst power MOS terminal pair | 1.77 V, at (62, 62) |
| Top-plate swing about vcm at (63, 63) | +1.17 V and -1.34 V |

The bias divider gives about 0.42 vdd, which is within 20 mV of the best value. Code (63, -1) needs a change of sign state and was not run.

## Cause

Two effects exceed the limit, and neither depends on b.

The top plate swings by more than the supply. With the array capacitance resonated at about 80 ohm, the tank has a Q near 1, so the top-plate edges follow the bottom plates almost fully and then ring. At (63, 63) the top plate spans 2.5 V peak to peak, so the capacitors of a switching cell see up to 1.65 V.

Idle cells are kicked past the rails. Every unit has the same switch resistance times coupling capacitance (460 ohm x 26 fF, about 12 ps), so a top-plate edge of about 25 mV/ps drives the displacement current through the held switch and moves its drain by about 0.3 V. The drain junctions then conduct, which also shifts the mean of vcm with the code (0.47 to 0.68 V).

## Next steps

You can lower both effects, at a cost in output power or supply power:
- Present a lower differential load (for example 50 ohm with a larger array capacitance), which cuts the fundamental swing for the same power.
- Add a shunt capacitance at outp and outn, which slows the top-plate edges and cuts the kick on idle cells, at the cost of switching loss.
- Lower the unit switch resistance, which cuts the kick in proportion and costs driver power.

Until one of these is chosen, the device-voltage row stands unmet with the figures above.
