# Balun model and the load of the array

The switching cells act as a current source into the summing nodes, the bottom-plate swing through the coupling capacitors, in parallel with the array's own output capacitance. The balun model (`benches/balun.spice`) resonates that capacitance at 2.45 GHz and transforms the 50 ohm load up, so the cells drive a real impedance. The array presents 1.82 pF differential at full code with its 2 pF shunt capacitors (0.82 pF without them). The balun's primary is 2.28 nH differential with a coupling of 0.9, and every winding has Q = 10.

| Item | Value |
|---|---|
| Primary halves | 0.6005 nH each, 0.924 ohm each |
| Secondary | 1.586 nH, 2.44 ohm, into 50 ohm |
| Coupling | 0.9 between every pair of windings |
| Balun alone at resonance | 80 ohm differential |
| Insertion loss | about 0.8 dB |

The IP needs a load that resonates its 1.82 pF differential output capacitance at the carrier and presents about 80 ohm differential.

## Load deck

`benches/load.spice` holds the array at full code with the LO lines frozen (ip and qn high), so every power inverter ties its coupling capacitor to a rail through its on switch. A 1 A differential AC current into outp and out of outn gives the impedance at the summing nodes, which contains the coupling, shunt and wire capacitance, the array's own loss and the balun into 50 ohm. The deck prints `load_phase_deg`, `load_ohm` (the magnitude) and `load_real_ohm`. The row `load_phase` holds the phase within 10 degrees at typical.

| Corner | Phase (deg) | Magnitude (ohm) | Real part (ohm) |
|---|---|---|---|
| typ | 0.00 | 68.1 | 68.1 |
| slow | -7.6 | 61.8 | 61.2 |
| fast | 10.5 | 70.9 | 69.8 |

These come from `signoff sim signoff/txdac.toml load --corner CORNER --samples 0` on the schematic. The magnitude is below the balun's 80 ohm because the array's own loss (about 2.2 mS differential, switch resistance in series with the coupling capacitors) sits in parallel. The phase moves with the capacitor corner, which shifts the resonance.

## First balun, and why it changed

The first balun resonated 0.84 pF, the array without its shunt capacitors. With 1 pF of shunt a side the array presented 1.32 pF, the tank sat near 1.95 GHz, and the same deck read 61 ohm at -26.6 degrees at typical. With the balun retuned to the array with 1 pF of shunt, the short array deck read 8.84 dBm at full code at typical, against 7.79 dBm recorded earlier for the same array with the first balun on a similar array testbench. The shunt was then settled at 2 pF a side against the device voltage, and the balun tuned to match.
