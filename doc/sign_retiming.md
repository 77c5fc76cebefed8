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

## What remains

The retiming flip-flops, the make-before-break selects, the leaner data_delay replicas and the drawn flip-flops are not in the tree. The next sizing step for the middle latch is a small first inverter after its transmission gate, so that the gate drives a light node, with the slave written only from inverter outputs. If that still does not settle at slow, the half-period delay of sign_q can come from a poly resistor and MIM capacitor, whose delay moves only about 10 % with the passives corner. sign_q could then be captured on the other clock edge, and each flip-flop would stay at 18 MOS. The drawn core would then need a resistor and a capacitor.
