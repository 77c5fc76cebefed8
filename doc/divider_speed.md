# Divider speed

## Design

The divider is a static CMOS master-slave divide-by-2. Two input inverters turn clk_p and clk_n into the internal clocks ckn and ckp, and a weak back-to-back pair pulls the two into step. Each latch is a pair of clocked inverters with a cross-coupled keeper of 0.5/1.2 um, sized so that equal halves split at power-up (see Divider start from power-up). The clock devices sit at the rails and are three times wider than the data devices, which sit at the output, so the next latch sees only the 2/4 um data gates. The master is transparent while clk_p is high and the slave while clk_n is high. Every latch output drives the next latch and one three-stage output buffer, so lo0 and lo180 come from the master through inverting buffers, and lo90 and lo270 from the slave.

## Toggle rate

The testbench benches/divider.spice clocks the divider through 50 ohm with 25 ps edges (10 to 90%) and loads every phase with the phase selector itself, signs held at 00. It runs the kit's slow corner libraries directly (mos_ss, cap_wcs, res_wcs, 85 C, 1.08 V), so it needs no signoff configuration. It steps the clock from 4.0 to 8.0 GHz in 0.25 GHz steps. A step passes when, after 3 ns for the divider to start and 12 more clock periods, four LO periods take exactly eight clock periods within 2%, lo90 rises between 0.3 and 0.7 clock periods after lo0, and lo0 - lo180 swings beyond 0.8 vdd both ways. The sweep stops at the first failing step and prints the last passing one. It exits with status 1, printing no figure, if the lowest step fails.

Run it from the project root:

```
ngspice -b benches/divider.spice
```

| Corner | Result | CPU time |
|---|---|---|
| slow (ss, 1.08 V, 85 C, res/cap wcs), schematic | divider_fmax_ghz = 6.0 (6.25 GHz fails) | 130 s |
| same, after the selector's NAND2 PMOS grew from 4 to 5.75 um (`make divider`) | divider_fmax_ghz = 6.0 (6.25 GHz fails) | 147 s |
| same, keepers 0.5/1.2 um and no initial condition (`make divider`) | divider_fmax_ghz = 5.75 (6.0 GHz fails) | 196 s |

A clock core with stack-node dummies, a first buffer inverter of 0.924/1.776 um and separate select PMOS inverters in the selector (commit fbfc76b, not in the tree, see Device voltage in the clock core) divided up to 5.5 GHz with `make divider` (5.75 GHz fails), in 127 s.

The aim is 5.5 GHz or more at the slow corner, against the 4.9 GHz clock. A first version reached only about 3 GHz (see Divider latch speed).
