# Image under mismatch

The `image_mismatch` row runs the ssb bench on eight fixed-seed mismatch samples at typical and holds the worst image to -30 dBc. With the first clock core, every gate at the minimum length of 0.13 um, the CI job at commit a0e7391 read -40.6, -38.8, -31.4, -34.6, -32.4, -40.2, -30.04 and -48.8 dBc (schematic), so the row is met by 0.04 dB. The integration setting can read the image up to about 1.8 dB optimistic (`doc/simulation_time.md`), so that margin is not real. The nominal run reads -49.0 dBc.

## Quad bench under mismatch

`make mismatch` runs `benches/mismatch.py`, which runs the quad bench (and then the cell bench) on the kit's mismatch libraries at typical with seeds 1 to 8, as signoff writes a sample. In each gate group's runs only that group's MOS carry mismatch: the script copies the block files and draws every other MOS with `mm_ok=0`. Each run's image is that of ideal switches driven by the lines' edges in each sign state, because a cell's P side is high for ip.qn and ip.qp and its N side for in.qp and in.qn, so each pulse runs from the later rising edge to the earlier falling edge of two lines. A quadrature error dt then gives exactly pi dt / T, as the unit test checks. The rms image is taken over every sign state and seed and the worst image is the worst state of any seed. The ssb record averages its image over the four states, so its samples fall between the two.

The table comes from the quad part of `make mismatch` on the first clock core (plain ngspice, schematic, 8 seeds). Shares are of the mean image power with every group drawn. The cell part of the target is in section Cells under mismatch below.

| Group | rms quad_err_ps | rms duty_err_pct | rms iq_duty_diff_pct | rms image, dBc | worst image, dBc | share of the image power |
|---|---|---|---|---|---|---|
| all | 7.89 | 1.86 | 2.42 | -33.6 | -28.4 | 100 % |
| divider_latches | 2.02 | 0.593 | 0.607 | -44.3 | -39.1 | 9 % |
| divider_buffers | 5.18 | 0.993 | 1.47 | -37.6 | -32.4 | 40 % |
| selector | 4.12 | 1.05 | 1.29 | -41.9 | -37.2 | 15 % |
| lo_buffer | 4.27 | 0.792 | 0.891 | -35.7 | -29.2 | 62 % |
| array | 0.506 | 0.322 | 0.181 | -54.5 | -51.8 | 1 % |
| none (nominal) | 0.49 | 0.321 | 0.179 | -54.6 | -52.2 | 1 % |

The shares add to 127 %, which is the sampling error of eight seeds, so they rank the groups and no more. The LO buffers and the divider's output buffers carry most of the spread, although the LO buffers' devices are the largest of the core (2.5/5.5 um at the input up to 24/56 um at the line), and the latches and the selector carry less. On the clock core with stack-node dummies the same run gave 7, 19, 18 and 45 % for latches, divider buffers, selector and LO buffers. The spread is therefore not where L above minimum on a few small gates would remove it.

A note on reading these runs: the kit draws mismatch in the order of the devices in the netlist, and a device drawn without mismatch takes no draw. A change that adds or removes devices therefore gives every later device a new draw, and the eight samples of the ssb row are then different samples. The clock core with stack-node dummies (`doc/device_voltage_quad.md`) read -27.9 dBc in one ssb sample for that reason as much as for its circuit. Only changes of size keep every draw, so only they can be compared seed by seed.

## Attempts

Each attempt ran the quad bench under mismatch with all devices drawn, seeds 1 to 8 unless stated, schematic, with `python3 benches/mismatch.py --spice FOLDER` on a copy of the block files. The first four changed the clock core with stack-node dummies (commit f394dc4), which read -32.3 dBc rms and -26.7 dBc worst as it stands.

| Attempt | Change | rms image, dBc | worst image, dBc | Nominal at typ |
|---|---|---|---|---|
| A | LO buffer output pairs three times stronger (6/13.5 um), and cross-coupled pairs of 1.5/3 um added at the second stage | -32.6 | -26.6 | not run |
| B | Every PMOS of the divider buffers, the selector's phase NAND2 and NAND4 pull-ups and the LO buffers at L = 0.15 um, widths times 1.23 | -32.5 | -27.1 | core 14.7 mW against 12.8, edge 36.7 ps, duty 0.73 % |
| C | The same PMOS at L = 0.18 um, widths times 1.52 | -32.8 | -28.1 | core 17.2 mW, edge 43.5 ps, duty 1.85 % |
| D | Every PMOS of the divider latches and input inverters at L = 0.18 um, widths times 1.52, seeds 1, 4 and 5 | -29.6 (-29.0 before) | -27.0 (-26.7 before) | not run |
| E | First clock core, every NMOS of the divider buffers, the selector's NAND2 and NAND4 and the LO buffers at L = 0.26 um, widths times 1.2 | -33.8 (-33.6 before) | -28.7 (-28.4 before) | core 15.1 mW against 12.5, edge 38.9 ps against 32.6, duty 2.84 % |

Attempts B to E keep the device order, so they are compared seed by seed with the core they change. B and C followed from the kit's model: a PMOS at 0.13 um changes its current by 2.4 % for its 2 nm sigma of length, whatever its width, against 0.26 % for an NMOS, and by 1.1 % at 0.18 um (operating point at 1.2 V, typical). Yet three times less length spread on 64 PMOS moved the image by 0.5 dB, and C cost 4.4 mW, 11 ps of edge and a duty error that would need retrimming. E gave the NMOS of the same stages 2.4 times the area, and moved the image by 0.2 dB for 2.6 mW. In every case the larger devices load the stage before them, the edges slow down by about as much as the threshold and length spread falls, and the timing spread, which is the threshold spread divided by the slew, stays where it was. A was meant to hold each complementary pair together, but the image comes mostly from the I pair against the Q pair, which the pairs' coupling does not touch.

## Cause

The rms image of -33.6 dBc is an equivalent quadrature error of about 2.7 ps, against the 1.1 ps one sigma of the budget. It builds up over ten switching stages on each of four independent paths (latch, three divider buffer stages, NAND2, NAND4, four LO buffer stages), about 0.6 ps a stage against the budget's 0.27 ps a gate. At a given power, a larger device spreads less but slows its own input edge by as much, so L above minimum does not help here. Halving the spread needs faster edges on every stage of every path at the same device area, which costs power that the clock core (13 mW budget, with the supply row 2 mW from its limit at full code) does not have.

## Fix

Not found, after attempts A to E. A next attempt must shorten the path (fewer stages between the divider and the lines, for example a selector that switches the divider's buffered outputs in one stage rather than a NAND2 and a NAND4 in series) and be judged on more than eight seeds of the quad bench before the ssb samples.

## Cells under mismatch

The cell part of `make mismatch` runs the short-deck cell bench (`doc/cell_bench.md`) with every device drawn, seeds 1 to 8, and its post script on each record (plain ngspice, schematic, first cell, typical).

| Seed | Cell C-IMD3 estimate, dBc | Image of the array model, dBc | Q against I beyond a quarter period, worst cell, ps | Per-unit phase spread, ps |
|---|---|---|---|---|
| 1 | -30.6 | -52.1 | 4.00 | 27.9 |
| 2 | -29.2 | -42.0 | 1.85 | 27.6 |
| 3 | -30.0 | -39.6 | 1.55 | 26.6 |
| 4 | -28.6 | -50.2 | 1.06 | 28.9 |
| 5 | -30.4 | -43.0 | 2.35 | 34.9 |
| 6 | -31.3 | -43.7 | 1.63 | 31.8 |
| 7 | -29.0 | -41.2 | 1.68 | 31.8 |
| 8 | -29.2 | -43.8 | 1.89 | 28.8 |

Without mismatch the same bench reads 0.03 ps and an image of -61.9 dBc. Each measured cell's own devices move its I-to-Q phase by 1 to 4 ps, because the I pulse of a side and its Q pulse pass different NAND3 gates. The bench holds one cell of each weight, so its image of -40 to -52 dBc weighs every cell as the array model does. In the array the seven weight-8 cells draw independently, so their skews should partly average, but no run has split the ssb image into its clock-core and cell parts. The quad bench's array group (1 % of the image power above) does not include this term, because that bench judges the lines' edges through ideal switches.
