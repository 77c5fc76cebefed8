# LO duty at the farthest cell

## Design

The duty of each LO line at the farthest cell is the sum of the rise and fall delay differences of every stage from the divider latch to the last LO buffer inverter. Each stage is balanced on its own, so that the sum stays small at every corner and does not rest on stages that cancel at one corner only. The quad testbench loads the clock core with the real dac_array, data held low, and measures at the array's ip_end, qp_end, in_end and qn_end.

## Failure

With the real array load the first cut gave a duty error of 0.575% at typical and 2.1% at slow, against 0.5%. At slow the stage shares were +12 ps from the divider, +13 ps from the NAND2, -18 ps from the NAND4 and +1 ps from the LO buffer, in high time of the line.

## Attempts

| Attempt | Change | Duty error, typ / slow |
|---|---|---|
| 1 | NAND2 stack 3 um with 6 um PMOS, NAND4 stack 2 um with 8 um PMOS, divider buffer input 0.8/1.0 um | 3.1% / lines stuck at slow |
| 2 | NAND2 stack back to 4 um with 6 um PMOS, NAND4 8 um PMOS, buffer input 2.5/5.5 um, divider buffer input 0.65/1.15 um | 0.29% / 1.9% |
| 3 | divider buffer input 0.61/1.19 um, third LO buffer stage P/N 2.2, NAND2 PMOS 5.75 um, select PMOS 5 um | 0.34% / 0.41% |

Attempt 1 weakened the NAND2 pull-down, so at slow the selected NAND2 output stayed low for less than 100 ps, the NAND4 output peaked at 0.85 V and every LO buffer settled low. Attempt 2 left the divider as the one stage that moves with the corner (0.4 ps at typical, -9 ps at slow). Its latch output rises in about 120 ps, so the switching threshold of the first buffer inverter shifts the edge strongly, and attempt 3 trims that inverter between the two earlier settings. A wider latch data PMOS (6 um) was tried within attempt 3 and dropped, because it moved the divider share by 22 ps at slow. Attempts 2 and 3 were stepped on a testbench with the array's NAND3 gates and line only, and attempt 3 was then run on the quad testbench.

## Quad figures with the real load

Run from the project root with `signoff sim signoff/txdac.toml quad --corner CORNER`.

| Figure | typ | slow | fast | Row |
|---|---|---|---|---|
| quad_err_ps | 0.285 | 0.259 | 0.237 | 0.8 |
| duty_err_pct | 0.336 | 0.275 | 0.089 | 0.5 |
| iq_duty_diff_pct | 0.135 | 0.074 | 0.048 | 0.2 |
| edge_ps | 32.5 | 47.9 | 23.3 | 35 |
| core_supply_mw | 12.5 | 9.5 | 15.8 | |

The slow column comes from 3 ns sign states. The typical and fast columns come from 1.6 ns states, which read the same as 3 ns states there because the lines settle within two LO periods (see LO edge drift after a sign change). Every row is met except the edge at slow (see LO edges and buffer power).

## Tried with the device-voltage change

A divider with stack-node dummies and a first buffer inverter of 0.924/1.776 um, 1.5 times the width of attempt 3, so that it settles within a half period at slow after start-up, gave a duty error of 0.153, 0.125 and 0.184 % and an I against Q duty of 0.129, 0.060 and 0.043 % at typical, slow and fast (schematic, `signoff sim signoff/txdac.toml quad --corner CORNER --samples 0` at commit fbfc76b). It is not in the tree (see Device voltage in the clock core), so the table above holds.
