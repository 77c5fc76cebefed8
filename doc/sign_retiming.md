# Sign changes on the LO lines

A change of sign_i swaps LO phases that are equal only in the quarters [0, 90) and [180, 270) of lo0, and a change of sign_q only in [90, 180) and [270, 360). If the selects c1 to c4 switch inside those quarters, and the new select rises before the old one falls, every line moves cleanly by a quarter period. If they switch anywhere else, a line gets a runt, a pulse cut short, or a pulse that runs across a whole half period. This note describes the check that the phase bench makes, the figures of the present clock core, and the retiming attempts made so far. None of the retiming circuits is in the tree yet.

## The check

The phase bench (benches/phase.spice) runs the clock core with the LO line load, one data_delay and the logic with its kit buffers. Its code table (tests/cases/phase_codes.txt) changes the signs once a baseband cycle, so both bits leave the logic on one baseband edge as they do in the whole circuit:

| Change | Code before | Code after | Sign bits that change |
|---|---|---|---|
| 1 | (0, 0) | (-17, 0) | sign_i rises |
| 2 | (-17, 0) | (0, -17) | sign_i falls, sign_q rises |
| 3 | (0, -17) | (0, 0) | sign_q falls |
| 4 | (0, 0) | (-17, -17) | both rise |
| 5 | (-17, -17) | (0, 0) | both fall |
| 6 | (0, 0) | (0, -17) | sign_q rises |
| 7 | (0, -17) | (-17, 0) | sign_i rises, sign_q falls |
| 8 | (-17, 0) | (0, 0) | sign_i falls |

The first change is the one on which the bench measures sign_lag_ps and data_phase_ps, as before. The run is 41 ns long and costs about 3 CPU minutes at typical.

benches/sign_widths.py reads the four lines at the farthest cell and the two sign inputs of the clock core, which the deck writes to phase_lines.txt. For every change it takes each high and each low pulse that starts within five LO periods of the change at the core's input, at 20, 50 and 80 % of the supply. Five periods cover the retiming wait, the selector and the line (up to about 2.5 periods at slow) and leave two whole periods. The two outer levels catch a runt or a dip that never crosses mid-swing. The steady width of each line, level and polarity is the mean over the pulses that start in the next 2.5 periods. The script prints the widths at mid-swing and the figure sign_change_width_ps, the worst departure over all pulses, lines, levels and changes.

A clean change moves a line by a quarter period, so the one pulse that spans it is a quarter period shorter or longer than the steady width (102 or 306 ps against 204 ps). Each pulse is therefore taken against the nearest of the steady width and the steady width plus or minus a quarter period. Read against the steady width alone, the row could not be met by an ideal selector, because every change of sign_i lengthens the high pulse of qp and shortens that of ip by a quarter period. A half-period jump of a line in one step (both bits switching at once) reads 102 ps, and a runt or a cut pulse reads the distance to the nearest clean width.

The row sign_change_width holds the figure within 5 ps at every corner. tests/test_sign_widths.py checks the script on synthetic lines: clean lines and clean quarter steps read zero, a pulse 7 ps long and a pulse 3 ps short read 7 and 3 ps, unequal departures on two lines read the larger in both orders, a runt of 0.45 V and a half-period jump are caught, and a missing sign direction, a short record, a garbled line and a missing file fail.

## Present clock core

The clock core in the tree has no retiming. Its selects switch wherever the kit buffer's edge reaches the decode, so every change is a miss.

| Figure (phase bench, schematic) | typ | slow | fast |
|---|---|---|---|
| sign_change_width_ps | 204.8 | 214.3 | 102.6 |
| Worst change | 3 and 8 (205 ps) | 1 (214 ps) | 2 and 5 (103 ps) |
| sign_lag_ps | 3.8 | 1.0 | 1.9 |
| data_phase_ps | -5.69 | -3.81 | 4.71 |

These figures come from `signoff sim signoff/txdac.toml phase --corner typ,slow` and `--corner fast` on the schematic, with the code table above. The plot (doc/sign_change_slow.png) shows the selects and the four lines for 1.8 ns after each change at slow. At change 1, for example, the in line stays high for 518 ps at mid-swing, and at change 4, where both bits switch at once, in and qn stay high for 417 and 400 ps, a half-period jump in one step.

## Retiming attempt 1: flip-flops clocked by divider phases

Each sign bit went through a static master-slave flip-flop (transmission gates, 16 MOS) clocked by lo0 and lo180 for sign_i and by lo90 and lo270 for sign_q, placed as the last instance of clock_core. The selector was left as it was.

| Figure (phase bench, schematic, lo0 phase at the selector) | typ | slow | fast |
|---|---|---|---|
| sign_i flip-flop output, rising | 94.8 deg | 154.1 deg | 64.8 deg |
| sign_i flip-flop output, falling | 126.5 deg | 233.6 to 242.2 deg | 84.0 deg |
| Select transitions after sign_i changes | 178.7 to 272.0 deg | 17.7 to 37.8 deg (next period) | 168.1 to 280.0 deg |

The flip-flop alone moved by 101 ps between fast and slow, and the selects of one change spread over 93 degrees at typical. The cause is that the select lands at the clock edge plus the delay of the flip-flop and the decode, and that delay scales from about 0.7 times (fast) to 1.5 times (slow) its typical value. With at least five gates after the clock edge, no divider phase keeps the landing inside a 102 ps quarter at all three corners.

## Retiming attempt 2: flip-flops clocked by the bench clock

The bench clock (clk_p and clk_n, 4.9 GHz) edges map onto lo0 at 0 and 180 degrees after the divider's own delay, so a select change timed from a bench clock edge lands at the flip-flop and decode delay minus the divider delay. Both are chains of gates that scale alike, which takes most of the corner spread out. The divider delay from a clk_p edge to the lo0 edge read 195 ps at typical and 287 ps at slow. The decode was skewed so that a new select rises before the old one falls (NAND2 series NMOS 4 um, PMOS 1.5 um, select driver PMOS 10 um, NMOS 3 um), and the selector's sign inverters took their input from a second slave node of each flip-flop, so that the complement switches together with the sign.

The two bits can't be captured on opposite clock edges. The sign inputs from the kit buffers arrive 26 to 36 ps after a clk_p edge at typical and 55 to 71 ps after it at slow. That band, with the setup time of a latch at slow, does not fit between two edges 102 ps apart. So both bits were captured on one edge, and sign_q passed a third latch that releases it half a clock period later. That latch must settle within the 102 ps half period, which at slow is about one loaded latch delay.

The flip-flops were run alone with ideal 4.9 GHz clocks (25 ps edges), the data 190 ps ahead of the edge, 10 fF on each sign output and 5 fF on each second slave node:

| Sizing of the latches | sign_i after its edge, typ / slow / fast | sign_q after its edge, typ / slow / fast |
|---|---|---|
| Cross pairs 0.6/1.2 um written through 1 um gates | master not written at typical | not written |
| Middle latch with a feedback loop of two inverters | 71 / 97 / 45 ps (data 55 ps ahead) | 67 ps / one period late / 45 ps |
| Keepers of minimum length, inverters 0.8/1.6 um | 111 ps / late / 76 ps | one period late at typical and slow |
| Inverters 1.5/3 um, long keepers, middle gate 2 um | 75 / 136 / 54 ps | 94 ps / one period late / 55 ps |

At slow the middle latch never settled in time. Its storage node is written through a transmission gate whose PMOS is in series with the driving inverter's PMOS, and it rose to only 0.75 V in the half period. Writing the next latch from a cross pair lost to the pair it wrote, and letting a latch read a node that only a keeper holds flipped that node back with the old charge of the next latch.

## Retiming attempt 3: one pass gate and one gate after the divider edge

This attempt kept the path from the clock edge to the select as short as it could. Each sign bit went through a master-slave flip-flop clocked straight from the divider phases, sign_i by lo0 and lo180 and sign_q a quarter later by lo90 and lo270. The master was a pass gate into a storage node with a long keeper, followed by inverters of 2/4, 6/12 and 6/12 um that gave both polarities, settled before the edge. The slave was two pass gates (NMOS 8 um, PMOS 4 um) that wrote the outputs si, si_n (and sq, sq_n) directly, held by a weak cross pair. Each select was one NOR2 of the flip-flop outputs (series PMOS 24 um each, NMOS 3 um), driving its four multiplexer NAND2 inputs directly, so that a select rises faster than it falls. The master gates were NMOS 9 um and PMOS 1 um, the mirror of the slave gates, so that each divider phase carried 17 um of added gate width. The flip-flops and the decode formed one block placed as the last instance of clock_core. The selector lost its sign inverters and its decode (32 MOS at the head of the block) and took c1 to c4 as ports, so the clock core went from 276 to 296 MOS. The divider's devices kept their places in the netlist, and the multiplexers and the LO buffer moved 32 places earlier, which redraws their mismatch.

The flip-flops were first run alone with ideal phases (30 ps edges) and each select loaded by four NAND2 select inputs and 6 fF, with sign_i changing 160 ps before a lo0 rising edge. The times are from the lo0 mid-swing crossing, on the schematic:

| Figure (flip-flops alone) | typ | slow | fast |
|---|---|---|---|
| si rising, si_n falling | 61, 56 ps | 81, 58 ps (one period late) | 38, 31 ps |
| New select c2 rising | 121 ps | 158 ps (one period late) | 73 ps |
| Old select c1 falling | 188 ps | 296 ps (one period late) | 125 ps |

On the phase bench (`signoff sim signoff/txdac.toml phase`, schematic, bb_delay 1.158 ns as before):

| Figure (phase bench, schematic) | typ | slow | fast |
|---|---|---|---|
| sign_change_width_ps | 104.7 | 272.5 | 103.7 |
| sign_lag_ps | 224.7 | 1056.3 | 135.2 |
| data_phase_ps | -13.88 | -13.38 | -1.07 |
| Sign inputs after lo0 rising | 238 to 254 ps | 173 to 192 ps | 280 to 300 ps |
| Selects rising, lo0 phase | 93 to 179 deg | 143 to 211 deg | 63 to 74 deg (sign_i), 142 to 147 deg (sign_q) |
| Selects falling, lo0 phase | 179 to 244 deg | 12 to 307 deg, a period or more late | 122 to 128 deg (sign_i), 189 to 197 deg (sign_q) |

Plots of c1 to c4, the four lines, lo0, the sign inputs and the flip-flop outputs for 1.8 ns after every change, at typical, slow and fast (doc/sign_retime3_typ.png, doc/sign_retime3_slow.png and doc/sign_retime3_fast.png), tell why. The falling flip-flop outputs are clean, 39 degrees after the lo0 edge at typical. The rising ones are not. A rising output passes the slave's 4 um PMOS and its 8 um NMOS, which stops a threshold below the rail, so 100 ps after its mid-swing crossing si stands at 1.03 V of 1.2 V at typical and 0.78 V of 1.08 V at slow, and reaches the rail only after the next edge. The decode's series PMOS reads that step as a partial low on the complement and a partial high on the true output, so the new select rises at 93 to 180 degrees and the old one falls at 180 to 244 degrees, across the boundary of the clean quarter. At change 2 (sign_i falls, sign_q rises) c1 rises and falls again in passing, a short select of the intermediate state. At slow the same weak rising path also makes the master miss the edge: sign_i arrives 186 ps after lo0 rising, 18 ps before the master opens, and the 9 um NMOS with 1 um PMOS does not write a rising level into the storage node within the half period, so si moves one to two LO periods late and change 1 puts c2 up 1.2 ns after the sign input. The sign lag follows, 225 ps at typical and over 1 ns at slow against the 100 ps row.

The fast corner (doc/sign_retime3_fast.png) shows what the topology gives once the rising path works. There the flip-flop outputs reach the rail cleanly at 45 degrees (rising) and 28 degrees (falling), and every new select rises inside its clean quarter, at 63 to 74 degrees after a sign_i change and 142 to 147 degrees after a sign_q change. The old select, pulled down by 3 um NMOS through the heavy select load, falls 30 to 40 degrees after the end of the quarter, so the line keeps both phases for that time and a pulse runs about a quarter period long (103.7 ps). The skew that makes the selects break after they make is thus far too large, even at the fastest corner.

Three causes are clear. First, the one-gate decode puts two 24 um series PMOS on each flip-flop output, about 60 fF, so the slave's pass gate alone takes 56 to 61 ps at typical to move its output, and the NOR2 with that series stack adds another 60 to 130 ps. The path is two stages, but both are heavily loaded, and it comes to 120 to 190 ps at typical against the 70 to 90 ps it needs. Second, balancing the clock load by mirroring the pass gates made both rising paths NMOS-heavy, which halts every rising node a threshold below the rail at slow. Third, the bench places the sign inputs 238 to 254 ps after lo0 rising at typical, so even a fast path would make the sign lag about 160 ps larger than before unless the baseband clock moves. bb_delay was left at 1.158 ns.

The circuit is not in the tree. The next sizing step is a slave written by clocked inverters (C2MOS) rather than pass gates, so that both polarities of each output are driven from the rail with no threshold drop, and a balanced clock load that comes from equal N and P devices in the clocked inverters rather than from mirrored pass gates. The old select must be down within the quarter as well, so the decode's NMOS must pull about as hard as its series PMOS, and the make-before-break margin should come from the flip-flop's outputs falling slightly before they rise rather than from a weak pull-down. A lighter decode (12 um series PMOS) with a stronger flip-flop output stage would keep the load on each flip-flop output near 30 fF. Moving the baseband clock by a quarter LO period (102 ps, which leaves data_phase unchanged) would place the sign inputs about 60 ps before the capturing edge at typical.

## What remains

The retiming flip-flops, the make-before-break selects, the leaner data_delay replicas and the drawn flip-flops are not in the tree. Attempt 3 shows that a path of one pass gate and one gate lands inside the quarter at fast once its rising levels are full, so the next step keeps that path but writes the slave from the rail (clocked inverters), sizes the decode's pull-down to finish within the quarter, and moves bb_delay by a quarter LO period so that the sign inputs arrive just ahead of the capturing edge. Attempt 2's fallback, a half-period delay of sign_q from a poly resistor and MIM capacitor, remains open if the two clock phases cannot both be met.
