# Carrier-and-select cell sized by its fundamental

The array still carries the first cell (README, section Results). This note records the carrier-and-select cell that was sized to replace it in 21 attempts and is not in the array, because it reads C-IMD3 far worse than the first cell at typical and draws more than the supply rows allow. The netlists of attempts 17 and 18 are in the project's history at commits f3a8df9 and b3e18ce (spice/dac_cell.spice).

The carrier-and-select cell keeps the second-version structure. Each side has a carrier head a = ip (in for the N side), which toggles in every cell, and a select head b = d_i . qn + d_q . qp (d_i . qp + d_q . qn for the N side), two chains that carry 50% signals, a NAND2 pre-driver whose output is low during the pulse, and a power inverter that drives the 25.9 fF unit capacitor. The cell is judged by the phasors I, Q and B of its differential bottom plate in each sign state, through the array model, and not by pulse widths.

## Structure within 70 MOS

The cell of attempt 18 spends 70 MOS, counted by a script that flattens the netlist:

| Part | MOS | How it is built |
|---|---|---|
| Data enables | 4 | Inverters of d_i and d_q |
| Carrier heads, one a side | 14 | OAI22 NOT((line + 0) . (held + 1)) on the complement lines. The top branch's enables are tied on, the held branch's enable NMOS is tied on and its enable PMOS is left out |
| Select heads, one a side | 16 | OAI22 NOT((qp + data_i_n) . (qn + data_q_n)) on the P side, with the branches swapped on the N side |
| Chains | 16 | Two inverters each, the first fixed (1.2 / 2.9 um), the second 0.5 / 1.2 um a unit |
| Pads | 4 | One gate-only PMOS per first stage, 1.2 um for each missing second-stage unit |
| Pre-drivers | 12 | Symmetric NAND2, two half-width stacks in opposite orders, 2.8 um NMOS and 1.6 um PMOS a unit |
| Power inverters | 4 | NMOS 1.6 um and PMOS 5.0 um a unit |

The carrier head and the select head are the same circuit. With one bit on, each is a toggling line device in series with one enabled device in both networks: in the carrier head the line NMOS sits above the held branch's enable NMOS, and the line PMOS above its tied-on enable PMOS. The two heads therefore have nearly the same edges. In attempt 12 at slow, weight 8, state 00 with I on, head_ap rises 58 ps after in falls and head_bp 60 ps after qp falls, and they fall 61 and 56 ps after the lines rise. On the short deck at slow the a and b chains of the P side are high for 209 and 206 ps at weight 8 (average over the sign states, I on), against 177 and 203 ps in the cell before. With both bits on the select head's output is held high, because its two lines are complementary, and the merged pulse comes from a alone.

The stack position of the toggling line device cannot be the same in both single-bit states, because the select head's I branch and Q branch sit at different heights. Both carrier heads toggle next to the output, the P select head has its I branch there and the N select head its Q branch, so in each single-bit state one side is matched and the other toggles one position lower.

Each LO line sees 6.4 um of gate a cell (two head inputs of 1.0 um NMOS and 2.2 um PMOS). The carrier lines feed one toggling and one held input, and the select lines two inputs, of which one is enabled with one bit on. In every single-bit state each line therefore drives one enabled and one disabled head input. With both bits on the select lines drive two enabled inputs and the carrier lines one.

The pads are PMOS because a PMOS gate, like the second-stage inverter whose PMOS is 2.4 times its NMOS, loads its node more when low than when high. With NMOS pads (attempt 9) the weight-1 cell's first stage fell 20 ps later than the weight-8 cell's at slow, and the delay spread was 28.8 ps. With PMOS pads it is 8.8 ps in the cell of attempt 18.

The carrier head is not gated by the data, so it toggles in idle cells as well. Gating it with idle = NOR(d_i, d_q), as attempts 8 to 17 did, costs the 4 MOS that the symmetric pre-driver needs, and the pre-driver matters more (attempt 18 below). The supply at (63, 0) and at full code does not change, because every cell is enabled there, but an idle cell now draws its carrier chains' power. In an idle cell the pre-driver's b input is held low, so its output stays high and the plate stays still. The LO lines see a different load in idle cells: a carrier line then drives one enabled head input and a select line none, against one each with one bit on and one against two with both bits on, so the line load moves with the code in both directions. The quad bench with the array's load and the codes bench show whether that costs image or C-IMD3, and neither was run on this cell. The carrier head's held branch has no enable PMOS, so the floating node under its held PMOS has one drain less than the select head's.

## Power budget from the cell's rules

The rules fix the width switched per unit and side at (63, 0), where every cell has only d_i on and both chains toggle. With the power inverter at 7.45 um (the 9 ps rule and the 3.14 width ratio), a pre-driver at a fan-out of about 1.5 and two toggling chains, the architecture puts it near 47 um and scales the two measured cells to an array of 37 to 47 mW (an estimate). Against 34 mW (50 mW less about 13 mW of clock core and 1.2 mW of bias) the budget does not close on these rules. The rule that gives way first is the 9 ps device-voltage rule: the first cell's power inverter (1.6 um NMOS) meets the peak-power floor at slow, and a 1.6 um NMOS with a 5.0 um PMOS switches 6.6 um instead of 7.45 um. The cell takes that relaxation from attempt 9 on. Its power NMOS has the first cell's on-resistance and its PMOS is wider than the first cell's 4.3 um, so peak power at slow should hold, but the fullcode bench was not run on it.

## Attempts

Every figure in the tables below is from the schematic on a scratch short deck: cells of weight 8, 4, 2 and 1 on 3.3 pF and 40 ohm to a 0.45 vdd source per side, each LO line driven through an inverter of 24 um NMOS and 56 um PMOS (the LO buffer's last stage) from a source with 30 ps edges, with 90 fF on each line for the wire and the head load of the six cells that are not simulated. The data bits come through 50 ohm. Each sign state (00, 10, 11, 01) holds I only, Q only and both for five LO periods, and each phasor is the fundamental of bottom_p - bottom_n over the last two. The array model sums the phasors, times the weights, over the 16 codes of the ssb record and gives image and C-IMD3 (it gives -55.9 dBc for ideal phasors and -28.2 dBc for single pulses at 0.9 of their ideal fundamental). The single ratio is abs(I) / abs(B), averaged over the sign states, which is 0.707 for ideal pulses. The supply is the average of the four cells' own supplies in the I-only state, scaled to the array (seven weight-8 cells and one of 4, 2 and 1), and leaves out the LO line drivers. Each run took about 1 CPU minute.

| Attempt | MOS | Change | C-IMD3 typ / slow, dBc | Image typ, dBc | Single ratio w8 / w1, typ | Single ratio w8, slow | Delay spread typ / slow, ps | Array supply at (63, 0), typ |
|---|---|---|---|---|---|---|---|---|
| 1 | 65 | Heads on the true lines (AOI21 carrier with a shared foot, AOI22 select), one chain inverter, symmetric NAND2, power 1.8 / 5.65 um | -21.9 / -16.9 | -41.8 | 0.92 / 0.85 | 2.54 | 20.2 / 64.7 | 33.6 mW |
| 2 | 65 | Attempt 1 with the line NMOS at 0.8 um and the select PMOS at 2.4 um | -11.3 / -3.3 | -31.7 | 0.39 / 0.25 | 0.008 | 22.7 / 38.8 | 22.7 mW |
| 3 | 66 | Heads on the complement lines, two-stage chains (first stage 1.05 / 2.45 um, second 0.5 / 1.17 um a unit), plain NAND2 swapped between sides | -18.0 / -3.4 | -35.4 | 0.54 / 0.23 | 0.017 | 20.9 / 65.2 | 31.0 mW |
| 4 | 66 | First stage 1.5 / 3.5 um, second 0.75 / 1.75 um a unit, carrier idle NMOS 2 um | -28.1 / -4.0 | -38.1 | 0.68 / 0.38 | 0.033 | 18.7 / 71.7 | 36.8 mW |
| 5 | 68 | Select heads with one enable PMOS a branch | -28.5 / -4.1 | -37.6 | 0.68 / 0.39 | 0.036 | 18.7 / 69.1 | 36.9 mW |
| 6 | 68 | First stage 2 / 5 um, second 0.9 / 2.4 um a unit, pre-driver 3 / 2.5 um a unit | -25.8 / -8.2 | -48.2 | 0.85 / 0.74 | 0.21 | 20.3 / 44.1 | 42.4 mW |
| 7 | 68 | Attempt 6 with the carrier's series NMOS at 0.6 um | -14.4 / +2.9 | -54.3 | 1.07 / 1.02 | no pulse | 21.7 / 24.9 | 42.9 mW |

Attempt 6 was the first pass's cell. At fast it reads -26.4 dBc of C-IMD3, -47.8 dBc of image, a single ratio of 0.83, a delay spread of 15.8 ps and 52.1 mW at (63, 0) (at 1.32 V and -20 C). Its I-to-Q skew at typical is 0.23, 0.36, 0.58 and 0.27 ps for weights 8, 4, 2 and 1. Its supply at full code at typical is 34.2 mW.


The attempts below are on the matched-head structure, on the same short deck. C-IMD3 is given at typical, slow and fast, the single ratio at weight 8 and weight 1, and the supply of the array at typical both with I only, which is the code (63, 0), and with both bits on, which is full code. Every row has 70 MOS and 6.4 um of gate a line, and every size is per unit except the fixed first stage.

| Attempt | Change | First stage, um | Second stage, um | Pre-driver, um | Power, um | C-IMD3 typ / slow / fast, dBc | Single ratio w8 / w1, typ | Single ratio w8 / w1, slow | Delay spread typ / slow, ps | Supply (63, 0) / full code, typ |
|---|---|---|---|---|---|---|---|---|---|---|
| 8 | Matched OAI22 heads, NMOS pads | 1.4 / 3.4 | 0.5 / 1.2 | 2.0 / 1.8 | 1.8 / 5.65 | -24.8 / -11.6 / not run | 0.85 / 0.70 | 0.30 / 0.11 | 19.4 / 25.8 | 33.4 / 29.0 mW |
| 9 | Wider pre-driver NMOS, smaller power inverter | 1.4 / 3.4 | 0.5 / 1.2 | 3.0 / 1.8 | 1.6 / 5.0 | not run / -28.0 / not run | not run | 0.77 / 0.54 | not run / 28.8 | not run |
| 10 | Larger chains and pre-driver PMOS | 1.8 / 4.4 | 0.7 / 1.7 | 3.0 / 2.6 | 1.6 / 5.0 | not run / -17.1 / not run | not run | 0.47 / 0.18 | not run / 25.5 | not run |
| 11 | Attempt 9 with PMOS pads, 1.7 um a unit | 1.4 / 3.4 | 0.5 / 1.2 | 3.0 / 1.8 | 1.6 / 5.0 | not run / -26.6 / not run | not run | 0.79 / 0.85 | not run / 23.9 | not run |
| 12 | PMOS pads at 1.2 um a unit | 1.4 / 3.4 | 0.5 / 1.2 | 3.0 / 1.8 | 1.6 / 5.0 | -19.0 / -26.5 / -21.3 | 0.98 / 1.00 | 0.80 / 0.90 | 9.7 / 13.9 | 34.9 / 29.3 mW |
| 13 | Pre-driver PMOS 1.75 times its NMOS | 1.75 / 4.25 | 0.65 / 1.55 | 2.0 / 3.5 | 1.6 / 5.0 | not run / -5.5 / not run | not run | 0.08 / 0.05 | not run / 14.2 | not run |
| 14 | Attempt 13 with smaller chains | 1.4 / 3.4 | 0.5 / 1.2 | 1.6 / 2.8 | 1.6 / 5.0 | not run / -4.5 / not run | not run | 0.05 / 0.03 | not run / 19.6 | not run |
| 15 | Larger chains, pre-driver PMOS 0.8 times its NMOS | 2.0 / 5.0 | 0.8 / 1.9 | 3.0 / 2.4 | 1.6 / 5.0 | -22.5 / -17.9 / not run | 0.88 / 0.88 | 0.49 / 0.46 | 7.9 / 12.4 | 39.2 / 32.0 mW |
| 16 | Attempt 12 with the pre-driver PMOS at 2.4 um | 1.4 / 3.4 | 0.5 / 1.2 | 3.0 / 2.4 | 1.6 / 5.0 | -22.3 / -20.4 / not run | 0.89 / 0.88 | 0.51 / 0.47 | 9.4 / 12.4 | 35.8 / 30.2 mW |
| 17 | Smaller first stage and pre-driver | 1.2 / 2.9 | 0.5 / 1.2 | 2.8 / 1.6 | 1.6 / 5.0 | -18.6 / -27.5 / not run | 1.00 / 1.02 | 0.76 / 0.89 | 9.1 / 13.3 | 33.8 / 28.5 mW |
| 18 | Symmetric NAND2 pre-driver, carrier head not gated by idle, enable NOR2 removed | 1.2 / 2.9 | 0.5 / 1.2 | 2.8 / 1.6 | 1.6 / 5.0 | -18.7 / -24.7 / -21.3 | 0.98 / 1.00 | 0.68 / 0.65 | 9.0 / 8.8 | 33.6 / 28.5 mW |
| 19 | Attempt 18 with the pre-driver PMOS at 2.2 um | 1.2 / 2.9 | 0.5 / 1.2 | 2.8 / 2.2 | 1.6 / 5.0 | not run / -10.5 / not run | not run | 0.31 / 0.23 | not run / 10.9 | not run |
| 20 | Attempt 18 with a smaller pre-driver | 1.2 / 2.9 | 0.5 / 1.2 | 2.4 / 1.4 | 1.6 / 5.0 | -18.8 / -20.8 / not run | 0.98 / 1.00 | 0.60 / 0.58 | 8.7 / 8.6 | 32.4 / 27.6 mW |
| 21 | Attempt 18 with a larger pre-driver | 1.2 / 2.9 | 0.5 / 1.2 | 3.2 / 1.8 | 1.6 / 5.0 | -18.7 / -26.3 / not run | 0.99 / 1.01 | 0.76 / 0.74 | 9.3 / 9.0 | 34.9 / 29.4 mW |

Attempt 18 is the cell in spice/dac_cell.spice. On the short deck its I-to-Q skew is 0.08 to 0.11 ps at typical, -0.16 to -0.27 ps at slow and 0.51 to 0.85 ps at fast over the four weights, and its image is -69.5, -52.2 and -48.7 dBc. Attempt 17, with the single-stack pre-driver and the idle NOR2, read a skew of 0.74 to 1.04 ps at typical and -6.5 to -8.4 ps at slow, and an image of -42.1 and -31.8 dBc.

On the cell bench (benches/cell.spice through signoff, schematic) the two read:

| Figure | Attempt 18, typical / slow / fast | Attempt 17, typical / slow / fast |
|---|---|---|
| cell_cimd3_est | -18.6 / -24.4 / -21.3 dBc | -18.5 / -25.6 / -21.0 dBc |
| Image of the array model | -101.4 / -42.0 / -124.0 dBc | -42.1 / -32.2 / -59.1 dBc |
| cell_iq_skew, worst cell | 0.001 / 1.59 / 0.0001 ps | 1.01 / 8.50 / 0.07 ps |
| cell_delay_spread | 10.9 / 10.1 / 7.1 ps | 10.8 / 9.4 / 7.1 ps |
| High time of a_p and b_p, weight 8 | 206.0 and 212.5 / 196.8 and 218.6 / 208.3 and 206.6 ps | 202.8 and 211.3 / 184.3 and 217.3 / 208.6 and 208.4 ps |
| Array supply with I only / both on | 37.7 and 30.6 / 20.8 and 20.3 / 46.8 and 37.1 mW | 37.8 and 30.5 / 21.2 and 20.2 / 46.8 and 37.1 mW |
| device_vmax_cell | 1.435 / 1.353 / 1.590 V | 1.487 / 1.369 / 1.596 V |

The cell bench drives the lines from sources with the quad bench's edges (its lines read 40 and 36 ps at slow), and there the P side's a chain is high about 22 ps less than its b chain at slow, which the short deck did not show. Its supply with I only at typical is 37.7 mW, over the 34 mW limit, against 33.6 mW on the short deck. The largest terminal-pair voltage of attempt 17 is across the idle NOR2's upper PMOS (between idle and the node above it). Widening the NOR2's NMOS to 1.5 um left it at 1.368 V at slow, so it is not idle pulled below vss through a weak NMOS, and its cause was not found. Attempt 18 has no NOR2, and its largest is from the pre-driver's output to the middle node of one of its stacks (weight 1), which was not traced either.

## Failures and their causes

**Heads on the true lines with one chain inverter (attempts 1 and 2).** The head must drive eight and a half units of the chain inverter, and with 6.4 um of gate a line it cannot. A plot of attempt 2 at slow, weight 8, state 00 with I only, shows the select head's output swinging only from 0.2 to 0.97 V with edges of about 200 ps, and b_p reaching 0.7 V. At typical the same nodes show a and b overlapping far less than a quarter period, with gate_p falling only to about 0.7 V, so singles lose more than half their fundamental. In attempt 1 the select head's weak pull-up left b_p high for 67% of the period, which made the singles wide (ratio 0.92) and hid the loss.

**Select head slower than the carrier head (attempts 3 and 4).** The OAI22 carries the drains of its enable NMOS and of the other branch's PMOS on its output, about 7.4 um against 4.7 um on the carrier head. Widening the carrier's idle NMOS to 2 um brought the two heads closer.

**Joined heads through a shared enable PMOS (attempt 5).** A shared enable PMOS that is off leaves a floating node between the P and N heads' line PMOS, whose gates are complementary, so the two heads are joined near every line crossing. Separate PMOS moved C-IMD3 at typical by only 0.4 dB, but the path is real and the cell keeps them.

**Single pulses lost at slow (every attempt).** The crossing times of attempt 6 at slow, weight 8, state 00 with I only, from 1.8 to 2.1 ns: ip rises at 1656 ps, and a_p rises 234 ps later (75 ps in the head, 99 ps in the first stage, 60 ps in the second). qn rises at 1758 ps, and b_p rises 221 ps later (68, 93 and 60 ps). Averaged over the four sign states, the a chain is high for only 177 ps against 203 ps for the b chain, because the first stage turns the carrier head's edges into a duty loss that the select head's edges do not suffer. The first stages do not reach the rails (0.2 to 1.05 V in the plot), and the I pulse, from b_p rising to a_p falling, is 74 ps wide at the pre-driver's inputs. gate_p on the P side then falls only to about 0.55 V, and the bottom plate moves by tens of millivolts. The N side, whose pre-driver has b on top, passes runts of 0.18 to 0.26 V. The loss is in the chains' duty at slow and in the pre-driver's drive, as in the second-version cell, but larger, because two stages at a fan-out of about four have slower edges than five stages.

**Carrier head too weak to pull down (attempt 7).** A narrower shared series NMOS held a_p high for 240 ps at typical and stuck it high at slow. The carrier duty is very sensitive to that device, so the cell keeps 1 um.

**Pre-driver stack order at slow (attempts 8 to 17).** The input that arrives last starts the pulse, and which input that is depends on the state: b with I on and a with Q on. When it sits at the bottom of the NAND2 stack, the stack's middle node has charged toward vdd through the upper device and must be discharged with the output. Plots of attempt 17 at slow, sign state 00, show it at both weights. With I on, gate_p falls only to about 0.4 V and bottom_p rises to 0.15 V at weight 8 and 0.08 V at weight 1, while on the N side, whose late input is on top, gate_n falls to about 0.1 V and bottom_n reaches 0.85 V (0.73 V at weight 1) and stays above half swing for about 130 ps. With Q on the two sides swap. The heads, the first stages and a and b all reach the rails in the same plots. The differential single pulse is the sum of one runt and one wide pulse, which is why the single ratio at slow moves by 0.3 to 0.7 for a change of 0.6 um in the pre-driver PMOS. The same runts are the likely cause of the I-to-Q skew of about -7 ps at slow, against under 1 ps at typical, but that was not separated. The symmetric NAND2 of attempt 18 puts half of each late input's path on top, and it takes the 4 MOS of the idle NOR2. Plots of attempt 18 at slow, state 00, show both sides passing partial pulses instead: with I on, bottom_p peaks at 0.6 V and bottom_n at 0.3 V at weight 8 (0.43 and 0.2 V at weight 1), and with Q on 0.7 and 0.5 V (0.57 and 0.36 V). The skew at slow fell from about -7 ps to under 0.3 ps on the short deck and to 1.6 ps on the cell bench, and the image of the array model from -32 to -42 dBc on the cell bench. The single pulses are still partial, and they come about 20 ps later than the merged ones (the bottom plates' phasors at weight 8, state 00), so C-IMD3 at slow stayed near -25 dBc.

**Pre-driver pull-up against the corners (attempts 12 to 17).** A pre-driver PMOS weaker than its NMOS stack stretches the low output pulse, and the power inverter's NMOS, driven by that slow rising edge, stretches it further at the plate. In attempt 12 at slow, weight 8, state 00 with both bits on, gate_p rises 79 ps after a_p falls and falls 42 ps after it rises, and bottom_p is low for only about 100 ps of the 408 ps period. The stretch keeps single pulses alive at slow (ratio 0.76 to 0.80) but makes them as strong as merged ones at typical (0.98 to 1.00). A pre-driver balanced for its edges (attempts 13 and 14, PMOS 1.75 times the NMOS) loses the single pulses at slow (ratio 0.05 to 0.08). Between the two (attempts 15 and 16), the ratio is about 0.88 at typical and 0.5 at slow. No pre-driver ratio tried puts the single ratio near 0.707 at both corners, because the pulse at the pre-driver's inputs, about 100 ps between crossings, has edges of 60 to 80 ps at slow.

**NMOS pads (attempts 8 to 10).** An NMOS pad loads its node only when high, while the second stage it stands in for loads it mostly when low. At slow the weight-1 cell's first stage fell 20 ps later than the weight-8 cell's (attempt 9), and the delay spread was 28.8 ps. PMOS pads brought it to 13 to 14 ps at slow and under 10 ps at typical.

## Where this leaves the cell

The cell of attempt 18 is the best of the carrier-and-select cells, and it is not in the array. On the same cell bench the first cell reads -30.7 dBc at typical against -18.6 dBc (`doc/cell_bench.md`). It stays within 70 MOS and 6.4 um of gate a line, and on the cell bench its I-to-Q skew meets 0.3 ps at typical and fast, and its delay spread meets 10 ps at fast. Its supply at (63, 0) at typical is 33.6 mW on the short deck but 37.7 mW on the cell bench, so it misses the 34 mW limit there, and at full code it is 28.5 and 30.6 mW. C-IMD3 is -18.6 dBc at typical and -24.4 dBc at slow on the cell bench, against -43 dBc, and no attempt came near -43 dBc at any corner. The delay spread misses 10 ps by under 1 ps at typical and slow, the skew misses 0.3 ps at slow (1.6 ps), and the device voltage misses 1.32 V at every corner run.

The pre-driver sets C-IMD3 at every corner. Its pull-up is weaker than its pull-down so that single pulses survive at slow, and the same stretch makes them almost as strong as merged ones at typical (ratio 0.98). A pre-driver PMOS 0.6 um wider a unit loses the single pulses at slow (attempt 19). Scaling the whole pre-driver at the same ratio (attempts 20 and 21) leaves typical at -18.7 dBc and moves slow from -20.8 to -26.3 dBc for 2.5 mW of supply, so attempt 18 sits in the middle of that front. Getting near 0.707 at both corners needs a and b edges at the pre-driver that are short against the 100 ps overlap at slow, which means larger second stages and pre-drivers, and the supply figures above put that past 34 mW (attempt 15 drew 39.2 mW on the short deck). The codes, quad and fullcode benches were not run on this cell, so the code-dependent line load of the ungated carrier head and the peak power at slow are not checked.
