# Cell sized by its fundamental

The cell keeps the second-version structure. Each side has a carrier head a = (d_i + d_q) . ip (in for the N side) and a select head b = d_i . qn + d_q . qp (d_i . qp + d_q . qn for the N side), two chains that carry 50% signals, a NAND2 pre-driver whose output is low during the pulse, and a power inverter that drives the 25.9 fF unit capacitor. The cell is judged by the phasors I, Q and B of its differential bottom plate in each sign state, through the array model, and not by pulse widths.

## Structure within 70 MOS

The second-version cell spent 148 MOS. The cell in spice/dac_cell.spice spends 68, counted by a script that flattens the netlist:

| Part | MOS | How it is built |
|---|---|---|
| Data enables | 8 | Inverters of d_i and d_q, and NOR2(d_i, d_q) as idle |
| Carrier heads, both sides | 8 | NOR2 of the complement line and idle, so a head gives the true line while either bit is on. The idle PMOS and the series NMOS are shared by the two sides |
| Load-only carrier branches | 4 | One PMOS of each carrier line with an open drain, enabled through two PMOS in series by d_i AND d_q |
| Select heads, both sides | 16 | OAI22 of the complement lines and the inverted data bits, each branch with its own enable PMOS |
| Chains | 16 | Two inverters each, the first fixed, the second scaled with weight |
| Pads | 4 | One gate-only NMOS per first stage, so the first stage sees eight and a half second-stage units in every cell |
| Pre-drivers | 8 | NAND2, a on top on the P side and b on top on the N side |
| Power inverters | 4 | NMOS 1.8 um and PMOS 5.65 um a unit |

Three choices fit the structure into the budget, and each has a cost that you should know:

- The heads act on the complement lines with inverted enables, so that two chain inverters give the true a and b. With heads on the true lines, the chain needs an odd number of inverters, and three stages a chain cost 16 MOS more than the budget holds. A chain of one inverter driven straight from the head was tried first (attempts 1 and 2 below) and cannot drive the weight-8 pre-driver from a head that loads each line with only 6.4 um.
- The pre-driver is a plain NAND2 with the stack order swapped between the two sides, not a NAND2 with both stack orders inside each side. A stack-position delay then moves the P and N pulses of one channel in opposite directions, and their widths average in the differential output to first order. The symmetric NAND2 would cost 4 MOS more, which the budget does not hold with two-stage chains.
- The pads are single NMOS. An NMOS gate has more capacitance high than low, so the small cells' first stages see a load that differs with the level, which the weight-4, 2 and 1 duties show (table below).

Each LO line sees 6.4 um of gate a cell, the same as the first cell. A select line sees two select-head inputs of 1.0 um NMOS and 2.2 um PMOS. A carrier line sees one carrier-head input of 2.0 um NMOS and 2.2 um PMOS and one load-only PMOS of 2.2 um, so both kinds of line carry 2.0 um of NMOS and 4.4 um of PMOS. In every data state each line has the same number of enabled inputs: none with the cell idle, one input's NMOS and PMOS with one bit on, and both with two bits on.

## Power budget from the cell's rules

The rules fix the width switched per unit and side at (63, 0), where every cell has only d_i on and both chains toggle. With the power inverter at 7.45 um (the 9 ps rule and the 3.14 width ratio), a pre-driver at a fan-out of about 1.5 and two toggling chains, the architecture puts it near 47 um and scales the two measured cells to an array of 37 to 47 mW (an estimate). Against 34 mW (50 mW less about 13 mW of clock core and 1.2 mW of bias) the budget does not close on these rules. The rule that gives way first is the 9 ps device-voltage rule: the first cell's power inverter (1.6 um NMOS) meets the peak-power floor at slow, and a 1.6 um NMOS with a 5.0 um PMOS switches 6.6 um instead of 7.45 um. That relaxation was not simulated here.

## Attempts

Every figure below is from the schematic on a scratch short deck: cells of weight 8, 4, 2 and 1 on 3.3 pF and 40 ohm to a 0.45 vdd source per side, each LO line driven through an inverter of 24 um NMOS and 56 um PMOS (the LO buffer's last stage) from a source with 30 ps edges, with 90 fF on each line for the wire and the head load of the six cells that are not simulated. The data bits come through 50 ohm. Each sign state (00, 10, 11, 01) holds I only, Q only and both for five LO periods, and each phasor is the fundamental of bottom_p - bottom_n over the last two. The array model sums the phasors, times the weights, over the 16 codes of the ssb record and gives image and C-IMD3 (it gives -55.9 dBc for ideal phasors and -28.2 dBc for single pulses at 0.9 of their ideal fundamental). The single ratio is abs(I) / abs(B), averaged over the sign states, which is 0.707 for ideal pulses. The supply is the average of the four cells' own supplies in the I-only state, scaled to the array (seven weight-8 cells and one of 4, 2 and 1), and leaves out the LO line drivers. Each run took about 1 CPU minute.

| Attempt | MOS | Change | C-IMD3 typ / slow, dBc | Image typ, dBc | Single ratio w8 / w1, typ | Single ratio w8, slow | Delay spread typ / slow, ps | Array supply at (63, 0), typ |
|---|---|---|---|---|---|---|---|---|
| 1 | 65 | Heads on the true lines (AOI21 carrier with a shared foot, AOI22 select), one chain inverter, symmetric NAND2, power 1.8 / 5.65 um | -21.9 / -16.9 | -41.8 | 0.92 / 0.85 | 2.54 | 20.2 / 64.7 | 33.6 mW |
| 2 | 65 | Attempt 1 with the line NMOS at 0.8 um and the select PMOS at 2.4 um | -11.3 / -3.3 | -31.7 | 0.39 / 0.25 | 0.008 | 22.7 / 38.8 | 22.7 mW |
| 3 | 66 | Heads on the complement lines, two-stage chains (first stage 1.05 / 2.45 um, second 0.5 / 1.17 um a unit), plain NAND2 swapped between sides | -18.0 / -3.4 | -35.4 | 0.54 / 0.23 | 0.017 | 20.9 / 65.2 | 31.0 mW |
| 4 | 66 | First stage 1.5 / 3.5 um, second 0.75 / 1.75 um a unit, carrier idle NMOS 2 um | -28.1 / -4.0 | -38.1 | 0.68 / 0.38 | 0.033 | 18.7 / 71.7 | 36.8 mW |
| 5 | 68 | Select heads with one enable PMOS a branch | -28.5 / -4.1 | -37.6 | 0.68 / 0.39 | 0.036 | 18.7 / 69.1 | 36.9 mW |
| 6 | 68 | First stage 2 / 5 um, second 0.9 / 2.4 um a unit, pre-driver 3 / 2.5 um a unit | -25.8 / -8.2 | -48.2 | 0.85 / 0.74 | 0.21 | 20.3 / 44.1 | 42.4 mW |
| 7 | 68 | Attempt 6 with the carrier's series NMOS at 0.6 um | -14.4 / +2.9 | -54.3 | 1.07 / 1.02 | no pulse | 21.7 / 24.9 | 42.9 mW |

Attempt 6 is the cell in spice/dac_cell.spice. At fast it reads -26.4 dBc of C-IMD3, -47.8 dBc of image, a single ratio of 0.83, a delay spread of 15.8 ps and 52.1 mW at (63, 0) (at 1.32 V and -20 C). Its I-to-Q skew at typical is 0.23, 0.36, 0.58 and 0.27 ps for weights 8, 4, 2 and 1. Its supply at full code at typical is 34.2 mW.

## Failures and their causes

**Heads on the true lines with one chain inverter (attempts 1 and 2).** The head must drive eight and a half units of the chain inverter, and with 6.4 um of gate a line it cannot. A plot of attempt 2 at slow, weight 8, state 00 with I only, shows the select head's output swinging only from 0.2 to 0.97 V with edges of about 200 ps, and b_p reaching 0.7 V. At typical the same nodes show a and b overlapping far less than a quarter period, with gate_p falling only to about 0.7 V, so singles lose more than half their fundamental. In attempt 1 the select head's weak pull-up left b_p high for 67% of the period, which made the singles wide (ratio 0.92) and hid the loss.

**Select head slower than the carrier head (attempts 3 and 4).** The OAI22 carries the drains of its enable NMOS and of the other branch's PMOS on its output, about 7.4 um against 4.7 um on the carrier head. Widening the carrier's idle NMOS to 2 um brought the two heads closer.

**Joined heads through a shared enable PMOS (attempt 5).** A shared enable PMOS that is off leaves a floating node between the P and N heads' line PMOS, whose gates are complementary, so the two heads are joined near every line crossing. Separate PMOS moved C-IMD3 at typical by only 0.4 dB, but the path is real and the cell keeps them.

**Single pulses lost at slow (every attempt).** The crossing times of attempt 6 at slow, weight 8, state 00 with I only, from 1.8 to 2.1 ns: ip rises at 1656 ps, and a_p rises 234 ps later (75 ps in the head, 99 ps in the first stage, 60 ps in the second). qn rises at 1758 ps, and b_p rises 221 ps later (68, 93 and 60 ps). Averaged over the four sign states, the a chain is high for only 177 ps against 203 ps for the b chain, because the first stage turns the carrier head's edges into a duty loss that the select head's edges do not suffer. The first stages do not reach the rails (0.2 to 1.05 V in the plot), and the I pulse, from b_p rising to a_p falling, is 74 ps wide at the pre-driver's inputs. gate_p on the P side then falls only to about 0.55 V, and the bottom plate moves by tens of millivolts. The N side, whose pre-driver has b on top, passes runts of 0.18 to 0.26 V. The loss is in the chains' duty at slow and in the pre-driver's drive, as in the second-version cell, but larger, because two stages at a fan-out of about four have slower edges than five stages.

**Carrier head too weak to pull down (attempt 7).** A narrower shared series NMOS held a_p high for 240 ps at typical and stuck it high at slow. The carrier duty is very sensitive to that device, so the cell keeps 1 um.

## Where this leaves the cell

No attempt meets the slow corner, and none passes its single pulses at slow. Attempt 6 is kept because its pulses come closest to the plates at slow (single ratio 0.21 at weight 8) while it stays within 70 MOS and at 6.4 um a line, but it misses the array supply at (63, 0) (42.4 mW against 34), C-IMD3 at every corner (-25.8 dBc at typical against -43) and the delay spread (20.3 ps at typical against 10). The I-to-Q skew at typical meets 0.3 ps at weights 8 and 1 and misses it at weights 4 and 2.

The next changes follow from the crossing times. The carrier chain's duty at slow needs the carrier head's edges to match the select head's, which a carrier head of the same OAI form (with a held-off branch) would give at 4 MOS more. The pre-driver needs sharper input edges, which costs chain power that the supply budget does not hold unless the power inverter comes down to the first cell's 1.6 um NMOS. Neither change was run here. The cell bench (benches/cell.spice, with its phasor script) was not yet available, so nothing here was run through signoff, and the codes bench was not run.
