# DAC cell pulse width

Each cell must pass 25% pulses of 102 ps from its NAND3 gates to the power inverters without changing their width by more than 4 ps. At 1.2 V a minimum-length SG13G2 inverter at a fan-out of three has a delay near 40 ps and edges of 60 to 70 ps, so a 102 ps pulse barely reaches the rails at each node.

## Design

The chain has five inverters at a taper of about 1.9, so every edge stays near 40 ps at typical. The odd stages have a lower P/N ratio than the even stages, which shifts the start and end edges of the pulse against each other and returns its width to a quarter period. The first driver has one size in every cell and sees nine second-stage units (its own stage plus a gate-only dummy), so the cells share one delay up to that point.

## Results at typical

The cell bench drives the whole array from bench LO lines with the quad bench's edges at each corner (33.2 ps at typical), runs I alone, Q alone and both in all four sign states, opens each window two LO periods after the data reach the cells, and takes every pulse at the bottom plates from both edges. `signoff sim signoff/txdac.toml cell --corner typ --samples 0` (schematic) gives these widths in sign state 00, P side:

| Cell | I pulse (ps) | Q pulse (ps) | Merged (ps) | LO edge to bottom plate, start (ps) |
|---|---|---|---|---|
| Weight 8 (X0) | 89.3 | 94.0 | 214.3 | 295 |
| Weight 4 (X7) | 86.3 | 90.5 | 212.9 | 302 |
| Weight 2 (X8) | 79.8 | 84.5 | 211.7 | 313 |
| Weight 1 (X9) | 91.3 | 96.2 | 240.2 | 326 |

Single pulses come out 8 to 22 ps short and merged ones 10 to 36 ps long, so D reaches 54.7 ps and the width error 37.9 ps, on the weight-1 cell's merged pulse. The I and Q paths of one cell differ by up to 3.9 ps and the delay from the LO line to the bottom plate spreads by 57.7 ps over the ten cells. At fast the same bench gives a width error of 12.0 ps, D of 11.6 ps, a merged-centre offset of 0.86 ps, 1.23 ps between the I and Q paths and a spread of 24.9 ps. The rows pulse_width, cell_d, cell_merged_centre, cell_iq_skew and cell_delay_spread read these figures and stand open in `signoff/pending`.

An earlier bench, with ideal 30 ps LO edges, sign state 00 only and the leading edges only, read a width error of 10.7 ps on the same cell (11.2 ps in the CI run at commit 5480f75), because it saw neither the quad bench's slower edges nor the widths at the trailing edges.

Narrow pulses lose more width than merged ones, because the nodes do not fully settle between edges. The cell's own voltages are measured on the same bench (row device_vmax_cell). At typical the NAND3 stack nodes pass the rails, which gives a bound of 1.72 V for those gates, and the power inverters' PMOS see 1.36 V with their drains below vss, as on the stress bench (`doc/device_voltage.md`).

Note that the testbench must not name a vector eq, ne, gt, lt, ge or le. The ngspice expression parser reads these as comparison operators, and an earlier version of the testbench silently left the Q pulse errors out of pulse_err_ps this way.

## Slow corner

At the slow corner (ss, 1.08 V, 85 C) the separate 25% pulses die inside the driver chain, so the cell bench finds no pulse within the first single-pulse window and the run stops with exit 1 and no figure. A pulse that starts more than one LO period after its window opens belongs to another segment, and the bench stops there too. A first version of that check held the pulse's end to 1.5 periods after the opening instead, which a merged pulse of 240 ps starting just under a period after the opening misses although it is live, so the CI job at commit 5f4c0ce stopped at typical and fast with no figure. The pulse width row is unmet at slow.

The cause is the speed of the process at that corner. A chain of equal inverters (fan-out 1) has a stage delay of 42 ps at slow against 27 ps at typical, and a 102 ps pulse with 30 ps edges loses 5 to 25 ps per stage at fan-out 1.3 and disappears after five or six stages. At typical and fast the same chains hold the width within 2 ps over ten stages. A cell needs a gain of about 28 from its unit NAND2 to the weight-8 power inverter, and no inverter chain that provides it kept a 25% pulse alive at slow in these attempts:

| Attempt | Change | Typical | Slow |
|---|---|---|---|
| 1 | NAND2 at 0.8u/1.8u and first driver at 1.0u/2.4u, or first driver alone at 0.8u/1.9u | not run | NAND2 output peaks at 0.77 to 0.94 V, no crossing at the power inverter inputs |
| 2 | Seven inverters at a taper of 1.64, P/N 2.3 and then 1.4 | Width held through the chain, but 16 to 20 ps long from the NAND3 and NAND2 edges | Pulse shrinks 10 to 12 ps per stage, no crossing at the last stage |
| 3 | Nine inverters at a taper of 1.46, P/N 1.2, first driver 0.8u/1.0u, weight-1 and weight-2 chains sized as weight 3 | 27 to 35 ps long in every cell, merged and separate within 3 ps of each other | Weight 8 crosses (separate pulses 14 to 15 ps short, merged 43 ps long), weights 4, 2 and 1 do not |
| 4 | First driver, NAND2 and NAND3 PMOS resized or skewed, nine settings (below) | not run | No setting passes both single and merged pulses |

Attempt 4 ran on a short deck of the weight-8 and weight-1 cells (`python3 sizing/product_stage/stages.py --corner slow --set NAME=VALUE`, schematic), which prints the high time of the pulse at every stage. With the cell as it is, the NAND2 output at slow carries a 102 ps pulse that peaks at 0.96 V, the first driver's output falls only to 0.43 V (a low pulse of about 50 ps below mid-supply), and the second driver's output peaks at 0.11 V, so the first driver, which drives nine second-stage units, is where the single pulse dies. A larger first driver (0.8/1.6 to 1.2/2.0 um), with or without a larger NAND2, loads the NAND2 and NAND3 more and kills the pulse one stage earlier. A first driver skewed towards its falling edge (1.2/0.5 um) passes the single pulses, 175 ps wide at the weight-8 bottom plate, but then holds the merged pulses' chain high, and 1.0/0.7 um with a 0.8 um NAND3 PMOS does the same. The pulse width through the chain behaves as if bistable at slow, so no sizing of one stage moves both kinds of pulse back to their widths.

A NAND3 with balanced edges (0.55u stacks, 1.55u PMOS, the same LO load) was also tried with attempt 3. Its three-high stacks then no longer pull the output below 0.16 V at slow. None of the attempts beat the design above at typical, so the cell keeps its five-stage chain.

You can only meet the row at slow by carrying the 25% pulse through fewer gates. A cell that forms the pulse at its pre-driver was tried next and missed its rows too (`doc/cell_local_pulses.md`). One way is to gate the power inverter itself with the two LO phases, so the chain carries 50% signals. That changes the cell of the architecture and needs its own review.
