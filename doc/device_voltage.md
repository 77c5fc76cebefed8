# Device voltage in the power stage

Each cell's power inverter holds its bottom plate at vss or vdd, and the top plates swing about vcm with the output. Three kinds of device see the largest voltages:

- An idle cell (no data) holds its bottom plate at vss, so its coupling capacitor sees vcm plus the top-plate swing. The bias of 0.45 vdd keeps this below 1.32 V at typical with the full-code swing of about 0.76 V.
- The shunt capacitors (2 pF a side) return to vcm and see the swing alone. The decoupling capacitor sees vcm.
- A drain that leaves its rail puts more than the supply across the transistor that is off. Two mechanisms do this. The top-plate edges push a displacement current through the coupling capacitor of a held cell and its on switch, which kicks the drain by the unit switch resistance times the unit coupling capacitance times the top-plate slew rate. A switching cell at a single-pulse code, such as (63, 1), carries load current backwards through its on switch for part of the period and is pulled past the rail by that current times its resistance.

The stress bench (`benches/stress.spice`) drives the whole circuit through the worst codes (63, 63), (63, 1), (1, 63), (62, 62), (63, -1), (62, 0) and (0, 62), each for two baseband cycles, and through a full-amplitude sign change of each channel (I from +63 to -63 and back with Q at 0, then Q likewise). It starts from a settled vcm and reports `device_vmax_v`, the largest voltage over every terminal pair of both power inverters of every cell, every coupling capacitor, both shunt capacitors and the decoupling capacitor. Two rows read it: `device_vmax` at every corner, and `device_vmax_stress_typ_slow` at typical and slow.

## Results

| Run | Corner | device_vmax_v (V) | Worst pair |
|---|---|---|---|
| stress, whole circuit | typ | 1.369 | gate to drain of the weight-1 cell's N-side power inverter, held |

The run is `signoff sim signoff/txdac.toml stress --corner typ --samples 0` on the schematic with the first cell design. In the same run the shunt capacitors peaked at 0.74 V, the decoupling capacitor at 0.57 V, and the worst PMOS drain at 1.366 V (a weight-8 cell). Both rows stand open in `signoff/pending`. The slow and fast corners of the stress bench were not run here.

## Shunt capacitance against output power

With the balun retuned to the array's total capacitance, a shunt capacitor costs no output power, because the inductor resonates it away and the lower inductance loses less. Its costs are supply power and area. The table comes from a short deck of the array alone (schematic, first cell design): bench-driven LO lines through 50 ohm in sign state 00, with the quad bench's edges at the corner, the balun model into 50 ohm retuned for each shunt, and the codes (63, 0), (63, 63), (62, 62), (63, 1), (1, 63), (62, 0) and (0, 62) in turn, 5 to 12 LO periods each. The I and Q data change together at the data sources, not in the middle of a pulse.

| Shunt a side | Bias | Worst pair at typ (V) | Worst pair at fast (V) | Full code at typ (dBm) | Full code at fast (dBm) | Array supply at (63, 0), typ (mW) |
|---|---|---|---|---|---|---|
| none | vdd/2, 36 pF | 1.571 | | 8.54 | | 28.0 |
| 1 pF to vss | vdd/2, 36 pF | 1.382 | | 8.84 | | 28.8 |
| 0.5 pF to vcm | 0.45 vdd, 56 pF | 1.423 | | 8.79 | | 28.9 |
| 1 pF to vcm | 0.45 vdd, 56 pF | 1.381 | 1.543 | 8.84 | 9.57 | 29.2 |
| 2 pF to vcm | 0.45 vdd, 56 pF | 1.371 | 1.506 | 8.79 | 9.47 | 29.5 |

The array carries 2 pF a side. The first pF lowers the worst pair by about 0.19 V at typical. The second gains only 10 mV at typical and 37 mV at fast, for about 0.3 mW of supply and 0.05 dB of output power, because the top-plate edges are then set by the switching cells' own switch resistance and coupling capacitance more than by the node. With the 1 pF shunt the slow corner read 1.188 V and 6.49 dBm at full code (at slow the first cell passes no single 25 % pulse, so only the full-code figure means anything there).

With 1 pF to vss and vcm at vdd/2, the shunt capacitor itself reached 1.37 V at typical (outp peaked at 1.374 V at full code). Returning the shunt to vcm and lowering the bias to 0.45 vdd removed that term. The worst coupling capacitor then read 1.24 V at typical, and the worst pair moved to the power MOS drains.

## Where the worst pair sits

At typical every worst pair is a PMOS drain to source voltage, with the drain below vss. In the short deck it was a weight-8 cell switching at (1, 63) or (63, 1) (reverse current) and the weight-1 cell while idle (kick). At fast, with 2 pF, the weight-1 cell's PMOS drain read 1.43 V while idle at (62, 62), 1.47 V while idle at (62, 0) and (0, 62), and 1.41 V while switching at (63, 0). The figure of 1.506 V came from a weight-8 cell 0.5 ns after the code change from (62, 62) to (63, 1), where the short deck changes I and Q together at the data sources.

## Fast corner

At the fast corner the supply is 1.32 V, the limit itself. Every excursion of a drain past its rail therefore appears in full as a violation, whatever its size, and `device_vmax` at every corner stays open with its best figure in `signoff/pending`.

| Attempt | Change | Worst pair at fast (V) |
|---|---|---|
| 1 | 1 pF shunt returned to vcm, bias 0.45 vdd, balun retuned | 1.543 |
| 2 | 2 pF shunt, balun retuned | 1.506 |
| 3 | 2 pF shunt, balun presenting 60 ohm instead of 80 | 1.485, with full code 0.94 dB lower (8.53 dBm) |

The floor follows from the kick. The first cell has about 460 ohm and 26 fF per unit (12 ps). In the short deck at fast with 2 pF, the top-plate edges peaked at 16 to 22 mV/ps, and the idle weight-1 cell's drain left vss by 0.11 to 0.15 V, a little less than 12 ps times the peak slew because the edge is not much longer than the time constant. A shunt slows the edges only as far as the switching cells' own time constant allows, which is why the second pF gained little. Reaching 1.40 V at fast needs the excursion below 80 mV, less than half of the 0.19 V measured. A stronger unit switch (9 ps instead of 12) scales both mechanisms by about three quarters, to roughly 1.46 V. A lower load resistance scales the swing and the slew together, but costs output power in proportion at every corner (attempt 3 gained 21 mV for 0.94 dB), and the slow corner has about 0.5 dB to spend, so the array keeps the 80 ohm balun. Meeting 1.32 V at fast needs the power stage on an internal rail below the supply by more than the excursion.

## Stronger unit switch

A power inverter 1.34 times wider in the first cell (2.15u and 5.7u a unit, about 9 ps with the coupling capacitor) was tried on the short array deck at typical with the final 2 pF shunt and bias (plain ngspice, schematic, codes in turn as above). The worst pair moved only from 1.369 to 1.365 V, while the summing nodes swung further (outp peaked at 1.282 V against 1.240 V and dipped to -0.229 V against -0.181 V). The faster switch steepens the top-plate edges as much as it stiffens the held drains, so at typical the kick does not scale with the unit time constant as the estimate above assumed. The cell keeps its switch, and R32 of the review stays open.
