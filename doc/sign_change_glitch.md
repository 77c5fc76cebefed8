# Runt on an LO line after a sign change

## Failure

The ssb bench at typical with the new top-plate bias, balun and data_delay (whole circuit, schematic, trapezoidal at a 10 ps cap, baseband clock edge at 1.158 ns) read a C-IMD3 of -29.2 dBc. The carrier amplitude of the load voltage, taken over each LO period of the record, dropped by about 30 % for one or two LO periods at two of the four sign changes of the tone, both where a sign goes from 1 to 0 (I from -17 to 0 and Q from -17 to 0), while the two changes from 0 to 1 left it alone.

A copy of the phase bench whose code table steps I between -17 and 0 every baseband cycle showed why. After each fall of sign_i, one LO line at the end of the array (qp) rose to 0.48 V for about 50 ps and fell back, and the next pulse of ip came out a quarter period long. After each rise of sign_i the lines moved cleanly.

## Cause

A change of sign_i swaps LO phases that are equal only in two of the four LO quarters, so the selector must switch within those quarters. The decode and select gates take a different time for the two directions of a sign change, and with the baseband clock edge at 1.158 ns the falling direction reached the selector just outside its quarter at typical.

## Fix

The baseband clock edge moved a quarter LO period later, to 1.260 ns. The data then still change in the middle of a pulse, since the data phase repeats every quarter period (phase bench: -5.5, -3.8 and 4.7 ps at typical, slow and fast, against -5.7, -3.8 and 4.7 ps before), and both directions of a sign change fall inside their quarters. The same copy of the phase bench, plotted around each sign change at typical, slow and fast, showed no runt on any line with the new edge. At 1.107 ns a runt of 0.75 V appeared on qn instead, and at 1.209 ns the lines were clean, so at typical the new setting lies at least 50 ps from the early edge of the clean range. Later settings were not tried.

The sign path has no check of its own yet. A row on the smallest LO pulse after a sign change, on the phase bench at every corner, would catch a shift of the select timing.
