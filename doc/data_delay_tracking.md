# Data delay against the LO path

## Design

Each magnitude line passes a data_delay on its way from the kit buffer to the cells. It copies the sign path at a smaller scale: a decode NAND2 with its side input tied high, a small select driver, the multiplexer gate on its select input, a NAND4 entered on its second stack position, and four line buffer stages. The tied PMOS of both NAND gates are left out. A 4 um rppd (about 2.2 kohm) sits in front of the last stage. The replica has 20 MOS and one resistor, against 28 MOS before, which takes 160 MOS out of the whole circuit.

The baseband clock phase (bb_delay = 1.158 ns in benches/txdac_bench.spice) is unchanged. The data then change in the middle of a pulse at the cells at every corner within the figures below.

| Figure (phase bench, schematic) | Row | typ | slow | fast |
|---|---|---|---|---|
| Data change against mid-pulse, ps | within 25 | -6.0 | -4.0 | 4.5 |
| Sign lag at the cells, ps | within 100 | 4.0 | 1.1 | 1.9 |
| Magnitude after the select line, ps | | 249.7 | 380.8 | 173.7 |
| LO edge from lo270 to the end of the ip line, ps | | 253.7 | 381.9 | 175.6 |

These figures come from `signoff sim signoff/txdac.toml phase --corner typ,slow,fast --samples 0` at the commit that brought this note. The whole ssb bench, which the data_phase and sign_lag rows read, was rerun with the new replica at typical only (`signoff sim signoff/txdac.toml ssb --corner typ --samples 0`, schematic, 22.4 CPU minutes):

| Figure at typ, new replica | Whole ssb | Phase bench |
|---|---|---|
| data_phase_ps | -6.41 | -6.04 |
| sign_lag_ps | 4.36 | 4.03 |

The same ssb run gave a tone of 1.51 dBm, an image of -48.7 dBc and a C-IMD3 of -31.9 dBc. In the CI job at commit 06f94ad (trapezoidal integration, new top-plate bias and balun) the whole ssb bench read a data phase of -6.8, -5.3 and 4.1 ps and a sign lag of 4.0, 2.0 and 2.1 ps at typical, slow and fast.

## Phase bench

The phase bench (benches/phase.spice) holds the clock core, the three LO line sections of dac_array with gate-only loads equal to the cells' LO inputs, one data_delay with its wire and a cell's data input, and the logic with its kit buffers. Its code table (tests/cases/phase_codes.txt) steps I from 0 to -17 after reset, so sign_i and ti0 rise together, and the bench measures data_phase_ps and sign_lag_ps exactly as the ssb bench does. It simulates 17 ns in about 70 CPU seconds a corner.

The gate-only loads copy the NAND3 inputs of the present dac_cell (three 0.7 um NMOS and one 1.1 um PMOS per input, two inputs per line in every cell). They must follow the cell when it changes.

With the old replica the phase bench agreed with the last whole ssb run (CI, schematic) within 1.3 ps:

| Old replica | typ | slow | fast |
|---|---|---|---|
| data_phase_ps, whole ssb | 8.9 | 47.6 | 5.5 |
| data_phase_ps, phase bench | 7.6 | 46.4 | 4.5 |
| sign_lag_ps, whole ssb | -9.3 | -48.8 | 2.0 |
| sign_lag_ps, phase bench | -9.6 | -49.3 | 1.9 |

The ssb figures predate the baseband clock written as a PWL, which removed a lateness of up to one time step on every data change (1.75 ps at a 5 ps step cap). That is the likely reason for the phase bench reading the data phase 1.0 to 1.3 ps lower at every corner.

## Failure

The whole ssb bench gave a data phase of 47.6 ps at the slow corner against 8.9 ps at typical, so the replica ran late against the LO path at slow and the data_phase row failed there.

## Cause

The kit buffer and the old replica (gates of 0.3 to 0.7 um) took 430 ps at typical and 688 ps at slow, 1.60 times as long. On the phase bench the LO path from lo270 to the end of the ip line took 254 ps at typical and 382 ps at slow, 1.51 times as long (selector 1.46, LO buffer 1.54). The divider's share, inferred from the data phase at both corners, grows from about 194 to 285 ps (1.47). At 430 ps of data path, the difference in scaling is about 40 ps at slow.

Sizing alone could not close it. Standalone runs of the kit buffer and replica, driven from a 20 ps ramp and loaded with 20 fF and a cell's data input, were made for about 45 sizings of the eight-stage gate chain with devices from 0.5 to 4 um. The typical-to-slow ratio stayed between 1.57 and 1.60.

## Fix

A poly resistor in front of the last stage adds a delay that moves with the resistor corner only (2.0 kohm at fast to 2.4 kohm at slow, measured on the kit's model), so the replica as a whole slows less at slow. The gates were widened to 0.7 to 3 um and sized so that the whole path lands on the LO path at typical. The standalone runs predicted -5.9, -3.9 and 4.3 ps for typ, slow and fast, and the phase bench gave -6.0, -4.0 and 4.5 ps.

## Crossed corners

The phase bench at the crossed corners (`make crossings`, schematic) is recorded in doc/crossed_corners.md. The resistor makes the replica follow the resistor corner, so the crossings with the passives opposite to the transistors move the data phase more than the locked corners do.

## Open point

Like the old replica, the new one lets its decode node ride above the rail on a rising input, through the gate-drain capacitance of its input devices: to 1.32 V at typical and 1.44 V at fast in the standalone run, with the kit buffer's own output at 1.29 V and 1.41 V. The old replica reached 1.32 V and 1.43 V on the same node. No bench measures the device voltage of the data_delay yet.
