# metered-iq-txdac datasheet

metered-iq-txdac is one driver bank of a Cartesian RF-DAC at 2.45 GHz in IHP SG13G2 1.2 V MOS. It follows the 50%-LO signed I/Q interleaved up-conversion of Beikmirza, Shen, de Vreede and Alavi ("A Wideband Four-Way Doherty Bits-In RF-Out CMOS Transmitter", IEEE Journal of Solid-State Circuits, vol. 56, no. 12, 2021, Sections II and IV). The sign bits of I and Q permute four 50% LO phases once, in the clock core, and every array cell multiplies two adjacent phases into 25% pulses, gates them with its I and Q data and interleaves them onto one class-D output. The I/Q image then depends on the quadrature of four shared lines and on data timing, not on a matched pair of mixers, so it needs no calibration.

## Changes from the published design

| Published | Here | Reason |
|---|---|---|
| 5.3 GHz carrier | 2.45 GHz | A 130 nm static divider and 25% pulses through inverter chains need the longer period |
| Four-way Doherty combiner | One bank, balun into 50 ohm | Back-off efficiency is later work (a second bank) |
| Its own word width | 6-bit magnitude plus sign per channel, three thermometer MSBs and three binary LSBs | Ten cells keep the LO load near 0.11 pF per line |
| Current-mode switching | Voltage-mode class-D with coupling capacitors | A current-mode class-D drain would reach about pi times the supply, far past the 1.32 V device limit |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Bench clock | 4.9 GHz differential, rail to rail, 25 ps edges (10 to 90 %), 50 ohm source |
| Baseband clock | 306.25 MHz, locked to the bench clock, each rising edge crossing mid-swing 158 ps after a rising edge of clk_p, with equal edges |
| Load | Balun of Q 10 into 50 ohm that resonates the array's 1.82 pF differential output capacitance at the carrier and presents about 80 ohm differential, centre tap on vcm |
| Top-plate bias vcm | 0.45 vdd from the array's own 297 ohm divider with 68 pF of MIM, for the balun's centre tap only |
| Logic supply vdig | Separate, not counted in the supply power |
| Power-up | No reset and no initial state. The divider starts within 3 ns of the start of a supply ramp of 100 ps to 1 ns, at every corner and on every mismatch sample of the startup bench (CI job at commit a366de2, schematic). It can start in either of its two phases, 204 ps apart, which mismatch decides; the data change at the cells repeats every quarter LO period, so both phases put it within 25 ps of mid-pulse |

## Device voltage

The stress testbench reports the largest voltage across any terminal pair of every power-stage MOS and every coupling, shunt and decoupling capacitor, over the worst codes and full-amplitude sign changes. The quad testbench reads every clock-core MOS across its own terminal pairs, and the cell testbench every device of its four measured cells (weights 8, 4, 2 and 1) in the same way. The data_delay replicas are not measured yet. At the fast corner the supply is 1.32 V itself, so every drain that leaves its rail exceeds the limit there (`doc/device_voltage.md`).

## Load

With the array held at full code, the load bench (`signoff sim signoff/txdac.toml load`, schematic) reads the impedance at the summing nodes with the balun into 50 ohm as 68.1 ohm at 0.0 degrees at typical, 61.8 ohm at -7.6 degrees at slow and 70.9 ohm at 10.5 degrees at fast. The magnitude lies below the balun's 80 ohm because the array's own loss sits in parallel (`doc/balun_load.md`).

## Results

The measured figures, with the run that made each one, are in the README. Every figure in it comes from schematic simulation. The clock core is drawn, but its extraction misses the quad row, and the real-number model is not built yet. The peak-power and image rows name the extracted core. With the drawn core as it stands the whole circuit misses the image row at typical and slow, and at slow its divider does not divide, so it gives no carrier.
