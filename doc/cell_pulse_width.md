# DAC cell pulses

Each cell forms its 25 % pulses only at the pre-driver and the power inverter. Everything before them carries 50 % LO phases or static data levels, because a 102 ps pulse dies within two stages of a small gate chain at the slow corner (ss, 1.08 V, 85 C), which is what stopped the first cell.

## Design

Each side (P and N) has a carrier head and a select head, two equal inverter chains, a NAND2 pre-driver and a power inverter that drives the coupling capacitor.

| Part | Circuit | Size (weight-1 unit where it scales) |
|---|---|---|
| Enables | d_i and d_q inverted, then NAND2 for d_i OR d_q, d_i and d_q, and NOR2 for d_i AND d_q | NAND2 1.2u/1.6u, NOR2 0.6u/2.4u |
| Carrier head | symmetric AOI22, carrier (ip for P, in for N) enabled by d_i OR d_q, held-off branch on the complement line | LO devices 1.2u/1.4u, enable devices twice as wide, one size in every cell |
| Select head | the same AOI22, qn enabled by d_i and qp by d_q for P, qp and qn for N | as the carrier head |
| Load-only branches | one on the carrier enabled by d_i AND d_q, one held off on select_i | as one head branch, output open |
| Chains | five inverters, the first fixed, the others sized as weight plus two | 1.4u/3.3u, then 0.32u/0.73u, 0.57u/1.33u, 1.0u/2.4u, 1.8u/4.3u per unit |
| First-stage pads | gate-only NMOS and PMOS, so the first stage sees 10.5 second-stage units in every cell | 0.32u/0.73u per unit |
| Pre-driver | NAND2 with both stack orders, low during the pulse | 1.7u per stack device, 4.5u PMOS |
| Power inverter | two fingers a unit | 1.8u/4.3u |
| Coupling capacitor | cap_cmim, 4.1u long, area and edge exactly proportional to weight | 25.9 fF a unit |

With the AOI22 heads inverting, the chains have an odd stage count, so the pre-driver sees the true carrier and select signals. Each LO line carries three head inputs in every cell, of which exactly d_i + d_q are enabled, so the four lines are loaded alike whatever the code. A cell contains 148 MOS devices at every weight (20 in the enables, 64 a side).

The power inverter's NMOS gives about 345 ohm a unit at typical, so its time constant with the 25.9 fF unit capacitor is 9 ps. The PMOS is kept at 4.3u (about 490 ohm, 12.7 ps), because the held cells rest on the NMOS.

## Testbench

`benches/cell.spice` drives dac_array (with its data_delay replicas) from bench LO lines through 50 ohm and loads it with the balun into 50 ohm. The LO edges are those of the quad bench at the corner (33.2, 47.9 and 24.1 ps at typical, slow and fast), picked from the supply. The bench first switches each cell type alone for four LO periods (weight 1, 2, 4 and the weight-8 cell X0) and reads the fundamental of outp - outn in the last period. It then runs I alone, Q alone and both on every cell in sign states 00, 10, 11 and 01, 3.6 LO periods each, with the sign changes made without a glitch where the new data reach the cells. Every window opens two LO periods after the data (and a sign change) reach the cells.

Pulses are taken at the power inverter outputs (the bottom plates) at vdd/2, for every cell, side and sign state. Each edge is referred to the LO line edge that makes it at the array port.

| Figure | Meaning |
|---|---|
| pulse_err_ps | largest error of a 25 % pulse against a quarter period and of a merged pulse against half a period |
| d_err_ps | largest \|merged width - I width - Q width\| of one cell, side and sign state |
| merged_centre_ps | largest distance of a merged pulse centre from the mean of its I and Q pulse centres |
| iq_skew_ps | largest difference between the I and Q pulse delays of one cell, side and sign state, for starting and ending edges apart, so a Q pulse 2 ps longer reads 2 ps |
| delay_spread_ps | largest minus smallest LO-line-to-bottom-plate delay over the ten cells, each edge of each pulse kind |
| weight_w8 ... weight_w1 | fundamental of one cell type against a fifteenth of the sum of the four |
| vmax_cell_v | see below |
| array_i_mw, array_both_mw | array supply power with every cell on I alone and on both, state 00 |

vmax_cell_v is an upper bound. For the logic MOS of each cell and each data_delay replica, it takes the instantaneous spread between the highest and the lowest of the block's nodes, its inputs and both rails. The power inverters are taken exactly (drain against both rails and the gate), the coupling capacitors top plate to bottom plate, the shunt capacitors as outp and outn against vss, and the bias divider as vcm against both rails.

## Results

Each figure below comes from `signoff sim signoff/txdac.toml cell --corner CORNER --samples 0` on the schematic (transistors with junction areas and the array's estimated wire loads, no extraction). A figure in bold misses its row.

| Figure | Row | typ | slow | fast |
|---|---|---|---|---|
| pulse_err_ps | at most 4 | **16.8** | **85.0** | **10.3** |
| d_err_ps | at most 3 | **31.8** | **120.1** | **17.0** |
| merged_centre_ps | at most 1 | **1.51** | **13.3** | **3.35** |
| iq_skew_ps | at most 0.3 | **1.70** | **33.5** | **1.89** |
| delay_spread_ps | at most 10 | **25.7** | **59.9** | **15.1** |
| vmax_cell_v | at most 1.32 | **1.70** | **1.58** | **1.83** |
| weight_w8, w4, w2, w1 | | 7.95, 4.02, 2.02, 1.01 | 7.72, 4.12, 2.12, 1.04 | 7.99, 4.00, 2.01, 1.00 |
| array_i_mw, array_both_mw | | 75.4, 54.6 | 52.8, 40.8 | 94.1, 68.7 |
| CPU minutes | | 10.0 | 9.8 | 11.6 |

Every cell passes its 25 % pulses at every corner, but no pulse row is met yet.

The single pulses come out narrower than the merged ones. At typical the weight-8 cells give I and Q pulses of 92 to 95 ps and merged pulses of 203 ps, and the weight-1 cell 85 to 89 ps and 203 ps, so D reaches 17 ps in the weight-8 cells and 31 ps in the weight-1 cell. The merged pulses come within 1 ps of half a period, while a single pulse ends 7 to 8 ps earlier against its LO edge than it starts (283 ps rising against 275 ps falling in the weight-8 cells). The power inverter and the pre-driver do not complete their edges within a 102 ps pulse in the same way as within a 204 ps one. A short two-cell deck with a light output load read D of 4 ps at typical, and with the balun and 1 pF shunts 8 ps, so the loss grows with the load on the top plate, which the whole array moves at every edge.

The weight-1 cell runs 25 ps behind the weight-8 cells at typical (308 against 283 ps). Its single-finger devices carry about twice the junction per width of the weight-8 fingers, so every chain stage is 4 to 6 ps slower at the same fan-out. Sizing the chain as weight plus two halved the gap in the two-cell deck but did not close it (`doc/cell_delay_spread.md`).

The I and Q paths of a cell differ by up to 1.7 ps at typical, most on the N side in sign states 10 and 11. The cause was not found in the time given.

## Slow corner

At slow the single pulses come out 17 to 93 ps wide on the cell bench, the weight-1 cell narrowest, while the merged pulses stay within 7 ps of half a period. The pre-driver inputs have 10-90 % edges of about 45 ps, the pre-driver output about 50 ps and the bottom plate about 70 ps, so a 102 ps pulse no longer reaches the rails at the bottom plate. In the two-cell deck with the balun load the weight-1 cell's single pulses peak at about 0.75 V at the bottom plate, against 1.08 V for its merged pulses, and the pre-driver output only touches vss for a moment. These attempts were made on the two-cell deck at slow:

| Attempt | Change | I pulse, merged pulse at slow |
|---|---|---|
| 1 | three-stage chains at a fan-out near three | no single pulse, chains lost the 50 % signal |
| 2 | five-stage chains at a fan-out of 1.8, pre-driver 1.4u/3.6u | 82.8 ps, 208 ps |
| 3 | power PMOS 6u a unit | 95.8 ps, 219.5 ps |
| 4 | pre-driver 2.2u/5.8u with power PMOS 6u | 99.5 ps, 221.8 ps (at typical 109.9 and 214.9 ps) |

Each attempt that widened the single pulses widened the merged ones by as much or more, because the loss comes from edges that do not settle within a quarter period, and a threshold shift moves both kinds alike. A pre-driver with a time constant of 35 ps at slow, as planned, needs edges near 25 ps at the pre-driver and the bottom plate, which these devices do not give at 1.08 V and 85 C at the fan-outs that the gain from the head to the power inverter needs.

## Device voltage

At typical the power inverter drains reach 1.37 V against vdd (the bottom plate undershoots vss by 0.17 V), and the shunt capacitors see 1.46 to 1.48 V from outp and outn to vss. The top plates swing from vcm by about 0.9 V with every cell switching at once. Both exceed the budget of 0.1 V past a rail. At fast the drains reach 1.42 V against vdd and the shunt capacitors 1.71 V. At slow the exact terms stay at or below 1.24 V, and only the logic bound of the weight-1 cell (1.58 V) misses the row, so a tighter measure of the logic devices could meet it there. The largest figure at typical, 1.70 V, is the conservative logic bound of the weight-1 cell. The exact terms reach 1.48 V (shunt capacitors) and 1.37 V (power inverter drains), so the row fails at typical without the bound as well.

## Planted fault

`tests/faults/carrier_head_two_branches.patch` gives the carrier head a second enabled branch on the carrier (d_i AND d_q), so two branches drive the head output when both data bits are on. On the cell bench it moves merged_centre_ps from 1.51 to 7.56 ps at typical and from 3.35 to 6.86 ps at fast, and at slow the bench stops because a merged pulse goes missing in sign state 01. The row it names, cell_merged_centre, is not met by the clean cell at any corner yet, so the fault stands open until it is.
