# Whole circuit at the slow corner

## Failure

At the slow corner (ss, 1.08 V, 85 C) the ssb bench gave a wanted tone of -6.6 dBm, a C-IMD3 of -3.0 dBc, an image of -34.5 dBc and a data phase of 47.6 ps, and the fullcode bench 5.8 dBm, in the CI job at commit 5480f75 (schematic). The function, cimd3, image, data_phase and peak_power rows failed there.

With the new data_delay, top-plate bias and balun (CI job at commit 06f94ad, schematic) the same benches read a tone of -5.4 dBm, a C-IMD3 of -3.1 dBc, an image of -38.0 dBc, a data phase of -5.3 ps and 6.57 dBm at full code. The image, data_phase and peak_power rows are now met at slow. The function and cimd3 rows still fail.

## Cause

The separate 25 % pulses of 102 ps do not survive the cells' NAND3, NAND2 and five driver stages at this corner. Plots of the cell chains at slow show them dying at the first and second driver stages of every cell, the weight-8 cells included, so only the merged pulses of cells whose I and Q bits are both on reach the power inverters, and the array no longer sums I and Q in proportion (`doc/cell_pulse_width.md`).

## Fix

The cell fix is not made yet. The cell needs the 25 % pulse carried through fewer gates, for example by gating the power stage with the two LO phases, which changes the cell of the architecture and goes through its own review.

The data path is mended. The data_delay replica now has wider gates and a poly resistor before its last stage, so it slows from typical to slow about as much as the LO path. The phase bench (schematic) gives a data phase of -4.0 ps and a sign lag of 1.1 ps at slow, against 46.4 ps and -49.3 ps with the old replica on the same bench (doc/data_delay_tracking.md). The whole ssb bench at slow now reads -5.3 ps (CI job at commit 06f94ad).
