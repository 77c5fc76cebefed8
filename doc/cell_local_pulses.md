# Cell with the 25 % product at the pre-driver

## Failure

A cell built as the architecture's section "Local pulses in the cell" describes was simulated on a cell bench of its own and not adopted. The array still uses the first cell. The tried cell and its bench stand in the history at commit 907b9a8 (`git show 907b9a8:spice/dac_cell.spice`, `git show 907b9a8:benches/cell.spice`), together with a planted fault for it (a carrier head with both branches on the carrier).

Each side had a carrier head and a select head (symmetric AOI22, enables through equal gates, the carrier head's idle branch on the complement line), two equal five-inverter chains carrying 50 % signals, a NAND2 pre-driver with both stack orders and a power inverter of 345 ohm a unit (9 ps with the 25.9 fF unit capacitor). Its bench drove the array from bench LO lines with the quad bench's edges at each corner, ran I alone, Q alone and both in all four sign states, and took every pulse at the bottom plates from both edges. These figures come from `signoff sim signoff/txdac.toml cell --corner CORNER --samples 0` on that commit (schematic):

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| Pulse width error, ps | 4 | 16.8 | 85.0 | 10.3 |
| D, merged minus I plus Q width, ps | 3 | 31.8 | 120.1 | 17.0 |
| Merged-pulse centre, ps | 1 | 1.51 | 13.3 | 3.35 |
| I against Q path, ps | 0.3 | 1.70 | 33.5 | 1.89 |
| Delay spread over the ten cells, ps | 10 | 25.7 | 59.9 | 15.1 |
| Largest device voltage (logic part a bound), V | 1.32 | 1.70 | 1.58 | 1.83 |
| Array supply, every cell on I alone, mW | 33 (budget) | 75.4 | 52.8 | 94.1 |
| Bench CPU minutes | 10 | 10.0 | 9.8 | 11.6 |

Every cell passed its pulses at every corner, which the first cell does not do at slow, but no pulse row was met, and the cell held 148 MOS against the plan's 72. With it the whole circuit would have about 2,600 MOS, so every whole-circuit run would cost about 70 % more, and the array alone would take more than twice its power budget.

## Cause

Single pulses come out narrower than merged ones. At typical a single pulse ends 7 to 8 ps earlier against its LO edge than it starts, because the pre-driver and the power inverter do not complete their edges within 102 ps as they do within 204 ps, and the loss grows with the load that the whole array puts on the top plates. At slow the pre-driver output has 50 ps edges and the bottom plate 70 ps, so a weight-1 single pulse peaks at about 0.75 V at the bottom plate. Four attempts at slow that widened the single pulses (five-stage chains at a fan-out of 1.8, a 6u power PMOS, a larger pre-driver) widened the merged pulses by as much or more, because a shift of threshold moves both kinds alike.

The weight-1 cell ran 25 ps behind the weight-8 cells at typical, because its single-finger devices carry about twice the junction per width. The heads, the enables that switch them and the padding of the first stage set the device count, and the wide enable devices that the heads needed at slow set much of the power.

## Fix

Not found in this round. The 25 % pulse needs edges near 25 ps at the pre-driver and the bottom plate at the slow corner, which these devices do not give at 1.08 V and 85 C at the fan-outs that the gain from the head to the power inverter needs. The next attempt must either reach the power inverter with fewer, faster stages (for example the LO phases gating the power inverter's own stacks) or shorten the load that a single pulse sees, and it must keep the cell near 72 MOS and the array near 33 mW.

# Cell with the 25 % product in the power stage

## Failure

Two more cells were tried on a short deck, with the product moved one step further, into the power stage itself. Each side has a carrier head and a select head (AOI22 gates of one size), two identical inverter chains that carry 50 % signals only, and a NOR2 power stage (series PMOS in both stack orders, parallel NMOS) that drives the coupling capacitor high only while both chain outputs are low. No node before the bottom plate carries a 25 % pulse. The cell and the deck are kept as a sizing study in `sizing/product_stage/`, and the figures below come from `python3 sizing/product_stage/run.py sizing/product_stage/dac_cell_product.spice sizing/product_stage/chain_four.spice --corner CORNER --set rp=2.6 --set hn=1u --set hp=2.4u` and the same with `chain_six.spice` (schematic, weight-8 and weight-1 cells on a lumped load, sign state 00, bench LO lines with the quad bench's edges).

| Figure, weight-8 P side | four stages typ | slow | fast | six stages typ | slow | fast |
|---|---|---|---|---|---|---|
| I, Q and merged width, ps | 127.8, 121.4, 237.1 | 151.3, 151.8, 312.1 | 119.4, 115.1, 222.7 | 73.9, 63.5, 196.1 | no single pulse | 91.6, 86.8, 196.5 |
| Width error, ps (limit 4) | 33.0 | 108.0 | 18.6 | 38.5 | | 15.3 |
| D, ps (limit 3) | -12.1 | 9.0 | -11.8 | 58.7 | | 18.2 |
| Carrier chain output high, % of the time | 46.1 | 38.4 | 50.1 | 56.2 | 56.3 | 57.6 |
| Supply of both cells, I alone, mW | 7.34 | 5.27 | 9.24 | 7.52 | 4.61 | 10.17 |

At slow the six-stage cell's single pulses peak at 0.29 V on the weight-8 bottom plate and 0.41 V on the weight-1 one, so they die as the first cell's do. The four-stage cell passes its single pulses at slow, but 50 ps too wide.

## Cause

The product of two 50 % signals is exact only while both keep their duty. A chain whose rising and falling delays differ by dt moves its output's duty by dt at every stage, and the overlap of the two chain outputs then moves by twice that. Plots of the chain outputs at slow show both lows lasting about 60 % of the period in the four-stage cell (pulses too wide) and about 42 % in the six-stage cell (pulses too short to switch the power stage). The imbalance changes sign and size between corners (the four-stage chains hold 50.1 % at fast and 38.4 % at slow), so no single PMOS to NMOS ratio holds the duty within the 1 % that a 4 ps width limit needs. The power is also out of budget. Two cells of nine units take 7.3 mW at typical with I alone, which scales to about 50 mW for the 63 units of the array against its 33 mW, because the NOR2's series PMOS doubles the gate that each chain drives and both chains of a side toggle with one data bit on.

## Fix

Not found. A cell whose pulse edges come from same-direction edges of its chains would not depend on their duty. A single I pulse on the P side runs from the rising edge of qn to the rising edge of in, and the Q pulse from the rising edge of ip to the rising edge of qn. But the merged pulse then needs the sum of both products, which brings the 25 % pulse back into the logic before the power stage. Complementary chains cross-coupled as in the LO buffer would hold the duty, but with the data gating at the head their outputs are not complementary in every data state, and the coupling would fight in idle cells. The first cell stays in the array.
