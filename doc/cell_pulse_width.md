# DAC cell pulse width

Each cell must pass 25% pulses of 102 ps from its NAND3 gates to the power inverters without changing their width by more than 4 ps. At 1.2 V a minimum-length SG13G2 inverter at a fan-out of three has a delay near 40 ps and edges of 60 to 70 ps, so a 102 ps pulse barely reaches the rails at each node.

## What failed

The first cell used three driver inverters with a taper of about three between the unit NAND2 and the power inverter. In the one-cell testbench at typical, the separate 25% pulse collapsed on its way down the chain, and the power inverter input only fell to 0.56 V. With a heavier NAND2 load the pulses arrived about 250 ps late and inverted in time against the LO.

## Fix

The chain now has five inverters at a taper of about 1.9, so every edge stays near 40 ps. The odd stages have a lower P/N ratio than the even stages, which shifts the start and end edges of the pulse against each other and returns its width to a quarter period. The first driver has one size in every cell and sees nine second-stage units (its own stage plus a gate-only dummy), so the cells share one delay up to that point.

## Remaining error

Narrow pulses still lose more width than merged ones, because the nodes do not fully settle between edges. The skew is set so that separate pulses come out slightly short and merged pulses slightly long. The cell testbench (`signoff sim signoff/txdac.toml cell --corner typ`) gives these widths at typical:

| Cell | I pulse (ps) | Q pulse (ps) | Merged (ps) | LO edge to gate (ps) |
|---|---|---|---|---|
| Weight 8 | 100.6 | 102.5 | 208.5 to 209.9 | 253 |
| Weight 4 | 98.8 | 100.8 | 207.2 to 209.0 | 260 |
| Weight 2 | 94.5 | 96.6 | 206.7 to 208.7 | 271 |
| Weight 1 | 100.5 | 102.7 | 213.5 to 214.8 | 282 |

The weight-8 cells meet the 4 ps limit for separate pulses and miss it by up to 1.8 ps for merged ones (pulse_err_ps = 10.7 over all cells). The weight-2 and weight-1 cells miss it by up to 10 ps, because their small drivers have a larger share of junction and edge capacitance. They are also 17 to 29 ps slower than the weight-8 cells. A per-weight trim of the chain ratios, or equal finger widths in every cell, is the next step.

## Slow corner

At the slow corner (ss, 1.08 V, 85 C) the separate 25% pulses do not reach the power inverter inputs, so the cell testbench finds no gate crossing and the run fails with no figure. The chain needs more drive per stage (a taper near 1.5, or larger NAND3 and NAND2 gates at a higher LO load) before the slow corner can work.
