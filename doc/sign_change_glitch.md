# Runt on an LO line after a sign change

## Failure

On the ssb bench at typical (whole circuit, schematic, trapezoidal at a 10 ps cap, each rising edge of the baseband clock crossing mid-swing 158 ps after a rising edge of clk_p, with equal edges) the carrier amplitude of the load voltage, taken over each LO period of the record, dropped by 25 to 35 % for one or two LO periods at two of the four sign changes of the tone. Both are changes from 1 to 0 (I from -17 to 0, and Q from -17 to 0), while the two changes from 0 to 1 left the amplitude alone. The dips appear with the first top-plate bias and balun as with the new ones, so they are older than either.

A copy of the phase bench whose code table steps I between -17 and 0 every baseband cycle showed why. After each fall of sign_i, one LO line at the end of the array (qp) rose to 0.48 V for about 50 ps and fell back, and the next pulse of ip came out a quarter period long. After each rise of sign_i the lines moved cleanly.

## Cause

A change of sign_i swaps LO phases that are equal only in two of the four LO quarters, so the selector must switch within those quarters. Both directions swap the same pair of phases and sign_i crossed mid-swing at the same point of the LO period for both, so the falling direction must take longer or shorter through the decode and select gates than the rising one. With the baseband clock at that phase it reached the selector just outside its quarter at typical. The delays of the two directions were not measured apart.

## Fix tried, not kept

The data phase repeats every quarter LO period, so the baseband clock can move by a quarter period (102 ps) without moving the data off the middle of a pulse. With each baseband edge 102 ps later, 260 ps after a rising edge of clk_p, the same copy of the phase bench, plotted around each sign change at typical, slow and fast, showed no runt on any line, with the data phase at -5.5, -3.8 and 4.7 ps. With the edge 51 ps later than the kept phase the lines were clean too, and 51 ps earlier a runt of 0.75 V appeared on qn instead.

The whole ssb bench with the edge 102 ps later (CI job at commit 0bf7ae1, stopped after ssb and fullcode) read worse figures, though:

| Figure (ssb, schematic) | 158 ps, typ | 260 ps, typ | 158 ps, slow | 260 ps, slow |
|---|---|---|---|---|
| Image, dBc | -48.96 | -45.62 | -38.01 | -34.37 |
| C-IMD3, dBc | -29.21 | -29.00 | -3.13 | -3.19 |
| Tone, dBm | 2.50 | 2.50 | -5.46 | -5.42 |

The columns give the baseband edge's delay after a rising edge of clk_p. The figures at 158 ps come from the CI job at commit a14cb25, stopped after ssb and fullcode, with the same circuit. With the later edge the data change in the middle of the other channel's pulses, and the image at slow misses the -35 dBc row, while C-IMD3 did not improve. So the baseband clock keeps its phase of 158 ps after a rising edge of clk_p, and the runt stays in the design, inside the figures that the whole-circuit benches report. Why the image depends on which channel's pulse the data change in was not traced.

The sign path has no check of its own yet. A row on the smallest LO pulse after a sign change, on the phase bench at every corner, would catch the runt, and the selector's timing against the LO must be set so that both directions of a sign change land inside their quarters while the data still change in the better quarter.
