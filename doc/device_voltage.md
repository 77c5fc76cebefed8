# Device voltage in the power stage

The coupling capacitors' top plates sit at the centre-tap bias and swing with the output, while each bottom plate is held at vss or vdd by its power inverter. A cell that stays at vss sees the bias plus the top-plate swing, and a cell that stays at vdd sees vdd minus the bias plus the swing. The bias divider gives about 0.42 vdd, which balances the two. A shunt capacitor of about 1 pF from each summing node to vss slows the top-plate edges. Every terminal pair of the power stage and the coupling capacitors must stay at or below 1.32 V at the fast corner.

## Results at the fast corner

A testbench of the array with bench-driven LO lines (sign state 00) held each code for eight LO periods at the fast corner (ff, 1.32 V, -20 C). The largest voltage of each code is taken over every terminal pair of both power inverters and both coupling capacitors of every cell. Output power is the carrier into 50 ohm over the last two periods of the code.

| Code | Worst pair, no shunt (V) | Worst pair, 1 pF shunt (V) | Output, no shunt (dBm) | Output, 1 pF shunt (dBm) |
|---|---|---|---|---|
| (63, 63) | 1.66, capacitor | 1.43, capacitor | 9.35 | 8.77 |
| (63, 1) | 1.58, NMOS drain | 1.48, NMOS drain | 6.35 | 5.87 |
| (1, 63) | 1.48, gate to drain | 1.45, gate to drain | 6.29 | 5.81 |
| (62, 62) | 1.77, PMOS drain | 1.54, PMOS drain | 9.23 | 8.64 |
| (62, 0) | 1.67, PMOS drain | 1.56, PMOS drain | 6.18 | 5.66 |
| (0, 62) | 1.67, PMOS drain | 1.56, PMOS drain | 6.21 | 5.72 |

The shunt lowers the worst figure from 1.77 V to 1.56 V. It costs output power, with the balun left as it is, and lowers the array supply a little. The same testbench at full code gives:

| Corner | Output, no shunt (dBm) | Output, 1 pF shunt (dBm) | Array supply, no shunt (mW) | Array supply, 1 pF shunt (mW) |
|---|---|---|---|---|
| typ | 8.53 | 7.79 | 32.5 | 29.2 |
| fast | 9.35 | 8.77 | 39.5 | 37.6 |

The slow corner gives no figure, because the cells do not pass their 25% pulses there. Code (63, -1) needs a change of sign state and was not run here.

## Cause

The worst pairs are on held cells, mostly the weight-1 cell (X9). Its coupling capacitor carries the displacement current of the top-plate edges through the switch that is on, so its drain leaves the rail by that current times the switch resistance. Every unit has about 460 ohm of switch and 26 fF of coupling (about 12 ps), and a top-plate edge of about 25 mV/ps then moves the drain by about 0.3 V. At the fast corner the rail is 1.32 V itself, so any such excursion puts more than 1.32 V across the off device and across gate and drain of the on device. A switching cell that carries reverse load current at its edge does the same.

The top plate also swings by more than the supply. With the array capacitance resonated at about 80 ohm, the tank has a Q near 1, so the top-plate edges follow the bottom plates almost fully and then ring. This sets the capacitor figure at (63, 63).

## Limit

The 1.32 V limit is out of reach for the MOS pairs while the power stage runs from the 1.32 V supply, because the drain of every held cell must leave the rail by a finite amount. The shunt and a lower unit switch resistance only shrink the excursion. Either one costs output power or driver power, and the slow corner has no power margin to spend until the cells pass their pulses there. A power-stage rail below 1.32 V by more than the excursion would meet the limit, but it needs a regulator with its own stability and start-up checks, which the architecture does not have.
