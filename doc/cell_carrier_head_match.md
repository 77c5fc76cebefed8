# Carrier head against select head

## Failure

With the carrier head's held-off branch tied to the rails, the Q pulses at the slow corner shrank from 95 ps to 22 ps while the I pulses came out 122 ps wide, and the weight-1 cell lost its Q pulses. The carrier path ran about 12 ps behind the select path (head output 62 against 78 ps after the LO edge on the rising side). This was seen in the short single-cell deck described in `doc/cell_head_drive.md`, at slow.

## Cause

In the select head the idle branch always takes the complement of the active LO line, so its series PMOS turns off while the output rises. A held-off branch tied to vdd left that PMOS off throughout (slower rise), and one tied to vss left it on (faster rise). An I pulse starts on a select edge and ends on a carrier edge in sign states 00 and 11, and the other way round in 10 and 01, so any difference between the two heads moves the I and Q widths in opposite directions.

## Fix

The carrier head's held-off branch takes the complement line (in for the P side, ip for the N side), exactly as the select head's idle branch does. Each LO line then carries three head inputs a cell, so a held-off load-only branch on select_i gives the select lines the same count. The head delays then agree within 0.1 ps at slow (61.9 against 62.0 ps rising, 71.3 against 71.4 ps falling).
