# Crossed corners

## Running them

The locked corners pair slow transistors with hot, low supply and slow passives, and fast transistors with cold, high supply and fast passives. The supply and temperature ranges also allow the crossings below, which run outside CI:

| Crossing | MOS | res, cap | vdd | Temperature |
|---|---|---|---|---|
| ss_cold | ss | wcs | 1.08 V | -20 C |
| ff_hot_low | ff | bcs | 1.08 V | 85 C |
| ss_passives_bcs | ss | bcs | 1.08 V | 85 C |
| ff_passives_wcs | ff | wcs | 1.32 V | -20 C |

`make crossings` runs the shortest bench of each block (quad, cell, phase and the divider sweep) once at each crossing, one run at a time, and writes build/crossings/summary.md with every figure that each deck prints. Each run is a plain ngspice deck that benches/crossings.py writes from the bench, with the kit's corner libraries, the temperature, vdd and vdig, and the options of signoff/txdac.toml. The target exits non-zero when any run fails (ngspice exit code, an aborted transient or no figures), after running the rest. You can pick benches and crossings, for example:

```
make crossings CROSSING_BENCHES="phase quad" CROSSING_CORNERS="ss_cold ff_hot_low"
```

The same script also takes the locked corners (typ, slow, fast), which checks the route against `signoff sim`. The phase bench at slow gave a data phase of -4.03265 ps and a sign lag of 1.09 ps by both routes.

## Results

These come from `make crossings CROSSING_BENCHES="phase quad"` on the schematic, at the commit that brought the crossings target. Every run completed. A figure in bold misses the limit that the locked corners hold it to.

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| Data change against mid-pulse, ps (phase) | within 25 | 2.9 | -15.3 | -11.4 | 11.4 |
| Sign lag, ps (phase) | within 100 | -8.0 | 18.3 | 9.7 | -5.6 |
| Divider start, ns (phase) | at most 3 | 1.03 | 0.85 | 0.98 | 0.81 |
| Quadrature error, ps (quad) | at most 0.8 | 0.23 | 0.25 | 0.24 | 0.21 |
| LO duty error, % (quad) | at most 0.5 | **0.70** | 0.26 | 0.37 | 0.07 |
| I against Q duty, % (quad) | at most 0.2 | 0.07 | 0.11 | 0.07 | 0.04 |
| LO edge at the farthest cell, ps (quad) | at most 35 | **44.9** | 34.7 | **46.7** | 24.7 |
| Clock-core device voltage bound, V (quad) | at most 1.32 | **1.698** | **1.487** | **1.583** | **1.875** |
| Clock-core supply power, mW (quad) | | 9.43 | 10.39 | 9.30 | 16.06 |

The eight runs took 19 CPU minutes, about 1.3 for each phase run and about 3.5 for each quad run.

## Findings

The quad figures in the table above come from the first clock core, the one in the tree, and from a device-voltage bound over all core nets that the quad bench no longer prints (its per-device figure is 1.510 V at typical). A clock core with stack-node dummies in the divider (commit fbfc76b, not in the tree, see Device voltage in the clock core) was run at ss_cold alone (`make crossings CROSSING_BENCHES=quad CROSSING_CORNERS=ss_cold`, schematic). It gave a duty error of 1.02 %, a per-device voltage of 1.211 V, a quadrature error of 0.290 ps, an I against Q duty of 0.100 % and an edge of 45.0 ps, with every line 0.77 to 1.02 % long.

The data phase stays within its 25 ps at every crossing, but ff_hot_low and both passive crossings move it 11 to 15 ps, more than the locked corners do (-6.0 to 4.5 ps). The data_delay's poly resistor follows the resistor corner alone, so its share of the delay no longer tracks the transistors when the two are crossed.

The LO duty error reaches 0.70 % at ss_cold with the first clock core (1.02 % with the tried one), over the 0.5 % that the locked corners hold. It is 0.26 % at slow, so the duty of the lines depends on temperature at the slow process. The LO edge is 44.9 ps at ss_cold and 46.7 ps at ss_passives_bcs, in line with the 47.9 ps of the slow corner, which is already open (doc/lo_edges_slow.md). The first core's device-voltage bound missed at every crossing, as its per-device figure does at the locked corners (doc/device_voltage_quad.md). None of these is mended.

## Cell bench and divider sweep

The cell bench (all four sign states, both edges, LO edges picked from the supply as the bench does at the locked corners) and the divider sweep ran at the four crossings with `python3 benches/crossings.py --benches cell --corners CROSSING --out build/crossings_cell_CROSSING`, one process a crossing, and `python3 benches/crossings.py --benches divider` (schematic, first cell and first divider).

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| Divider's highest input frequency, GHz | at least 4.9 | 6.0 | 8.0 | 6.25 | 8.0 |
| Pulse width error, ps (cell) | at most 4 | **no pulse** | **34.3** | **no pulse** | **10.4** |
| D, ps (cell) | at most 3 | | **69.9** | | **14.9** |
| Merged-pulse centre, ps (cell) | at most 1 | | **18.9** | | **2.98** |
| I against Q path, ps (cell) | at most 0.3 | | **3.89** | | **1.13** |
| Delay spread over the ten cells, ps (cell) | at most 10 | | **52.8** | | **22.2** |
| Array device voltage, V (cell, a bound for the logic MOS) | at most 1.32 | | **1.49** | | **1.85** |

At ss_cold and ss_passives_bcs no single 25 % pulse reaches the bottom plate of the weight-8 cell X0, and the bench stops at its first single-pulse window, as it does at the slow corner. The chain was not plotted at these crossings. At ff_hot_low (fast MOS at 1.08 V and 85 C) and at ff_passives_wcs the cell bench runs through and misses the same rows as at the locked corners, at ff_hot_low by about as much as at typical. The ff_hot_low column comes from a rerun after the bench's check for a pulse outside its segment was mended. The first run stopped there on a live merged pulse (`doc/cell_pulse_width.md`). The ss crossings stopped at the first single-pulse window under both versions of the check. The divider divides well above the 4.9 GHz clock at every crossing.

The cell's failures at the crossings follow from its pulse chain (`doc/cell_pulse_width.md`, `doc/cell_local_pulses.md`) and are listed in `signoff/pending` under crossing_cell_ss and crossing_cell_ff_hot_low. The earlier cell bench, with one sign state and the leading edges only, gave a width error of 23.7 ps at ff_hot_low and 5.7 ps at ff_passives_wcs, and no pulse at the two ss crossings.

## Short-deck cell bench

The short-deck cell bench (`doc/cell_bench.md`) ran at the four crossings with `make crossings CROSSING_BENCHES=cell` (plain ngspice, schematic, first cell, the cell bench's post script run on each record).

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| C-IMD3 of the array model, dBc | at most -43 | **-3.0** | **-29.6** | **-3.0** | **-31.7** |
| Image of the array model, dBc | | -54.9 | -61.2 | -54.6 | -65.7 |
| Q against I beyond a quarter period, ps | at most 0.3 | **59.8** | 0.04 | **52.5** | 0.008 |
| Per-unit phase spread, ps | at most 10 | **43.6** | **29.8** | **44.8** | **19.4** |
| Device voltage, four measured cells, V | at most 1.32 | **1.615** | **1.490** | **1.557** | **1.815** |
| Array supply, I alone / both on, mW (estimate) | | 2.4 / 23.8 | 21.4 / 23.8 | 2.3 / 22.2 | 36.3 / 38.6 |

At both ss crossings the plotted plate differences of weights 8 and 1 stay flat in every window with one bit on, apart from a lone pulse at two of the sign changes, and swing fully with both bits on, as at the slow corner. At the two ff crossings the single pulses reach the plates and the figures lie near those of typical and fast.
