# Whole circuit at the slow corner

## Failure

At the slow corner (ss, 1.08 V, 85 C) the ssb bench gives a wanted tone of -6.6 dBm, a C-IMD3 of -3.0 dBc, an image of -34.5 dBc and a data phase of 47.6 ps, and the fullcode bench 5.8 dBm (`signoff run signoff/txdac.toml`, schematic). The function, cimd3, image, data_phase and peak_power rows fail there.

## Cause

The separate 25 % pulses of 102 ps do not survive the cells' NAND3, NAND2 and five driver stages at this corner. Only the weight-8 cells pass them, shortened, while the smaller cells lose them, so the array no longer sums I and Q in proportion (`doc/cell_pulse_width.md`). The data path, eight stages of data_delay, also runs about 39 ps later against the LO path than at typical.

## Fix

The cell fix is not made yet. The cell needs the 25 % pulse carried through fewer gates, for example by gating the power stage with the two LO phases, which changes the cell of the architecture and goes through its own review.

The data path is mended. The data_delay replica now has wider gates and a poly resistor before its last stage, so it slows from typical to slow about as much as the LO path. The phase bench (schematic) gives a data phase of -4.0 ps and a sign lag of 1.1 ps at slow, against 46.4 ps and -49.3 ps with the old replica on the same bench (doc/data_delay_tracking.md). The whole ssb bench has not been rerun at slow with it.
