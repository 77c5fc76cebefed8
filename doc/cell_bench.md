# Cell bench

The cell bench (`benches/cell.spice`) judges the DAC cell by the fundamental that it adds to the output in every sign state and data state. It is a short deck: four measured cells of weight 8, 4, 2 and 1, with their post script `model/cell_phasors.py`, run by `signoff sim signoff/txdac.toml cell --corner typ` (or slow, fast).

## How the bench drives the cells

The four LO lines are driven through a copy of the LO buffer's last stage (the 24u/56u inverters and the cross-coupled output pairs of `spice/lo_buffer.spice`) and then through the array's line model, two rsil sections with 10 fF of cparasitic at each tap. Bench sources feed the last stage through 50 ohm with the quad bench's line edges at the corner (32.6, 47.6 and 23.6 ps at typical, slow and fast) and 50% duty. The sources swap phases between the lines as the sign map gives them, and each swap happens in the middle of an LO quarter where the two phases are equal, so the lines switch without a glitch.

The weight-8 cell sits at the head of the lines and the cells of weight 4, 2 and 1 at their far end, as in the array. Six idle weight-8 cells (d_i = d_q = 0), three at the head and three at the middle tap, carry the rest of the array's head load, so the lines see ten cells. Every cell drives one lumped top-plate load of 3.3 pF and 40 ohm to vcm per side, with vcm a source at 0.45 vdd. The measured cells have their own supply source.

The bench runs twelve windows of five LO periods each. Every window starts on a whole LO period:

| Windows | Sign state (sign_i, sign_q) | Data |
|---|---|---|
| 0, 1, 2 | 00 | I alone, Q alone, both on |
| 3, 4, 5 | 10 | I alone, Q alone, both on |
| 6, 7, 8 | 11 | I alone, Q alone, both on |
| 9, 10, 11 | 01 | I alone, Q alone, both on |

The data sources have 30 ps edges and 50 ohm, and change in the middle of the first LO quarter of a window, which is the middle of a pulse. Each phasor is taken over the last two periods of its window.

## What it prints

The post script takes the fundamental at 2.45 GHz of each measured cell's differential bottom plate (bottom_p - bottom_n) against absolute time, so the phasors of every window share one phase reference. Because the bottom plate swings rail to rail in every weight, each phasor is already per unit. The script writes the 48 phasors to `cell_phasors.csv` in the run folder (columns weight, sign_i, sign_q, kind, re, im) and prints these figures:

| Figure | Meaning |
|---|---|
| cimd3_est_dbc, image_est_dbc | C-IMD3 and image of the ssb record from the array model (`model/array_model.py`) on that table |
| iq_skew_ps | Phase of Q against I beyond a quarter period, as time, averaged over the sign states, largest magnitude over the four cells |
| delay_spread_ps | Largest minus smallest per-unit delay of the four weights, from B with the ideal sign rotation removed and averaged over the sign states |
| iq_skew_wN_ps, unit_delay_wN_ps, superposition_wN_db | The same per weight, and the worst abs(B - I - Q) / abs(B) over the sign states |
| array_supply_i_mw, array_supply_b_mw | Supply power of the four measured cells over the measured periods of the I-alone and both-on windows in state 00, scaled by 63/15 to the array (an estimate) |

The deck prints, in the fourth period of the I-alone window of state 00, the power inverter input's low time with a single pulse (low_gate_p_wN_ps), the bottom plate's peak (plate_peak_wN_v) and its 10-90% rise and fall (plate_rise_wN_ps, plate_fall_wN_ps). A plate that stays below 90% of the supply has no 10-90% edge, so the deck prints its peak and says so. The cell in the array forms its pulses at its input and has no carrier and select chains, so the deck prints no chain high times. The deck at commit b6147a6 printed them for the carrier-and-select cell (high_a_p_wN_ps and so on), and its figures below come from that deck. It also prints the lines' edges at the far end (lo_edge_rise_ps, lo_edge_fall_ps) and vmax_cell_v, the largest voltage across any terminal pair of any device of the four measured cells over the whole run, with the worst device named in the log. `benches/core_devices.py --block cell` writes the saved nets and the terminal pairs (`benches/cell_saves.spice`, `benches/cell_pairs.spice`) from `spice/dac_cell.spice`, and `tests/test_core_devices.py` checks that they are current. When the cell changes, you regenerate them.

The rows cell_cimd3_est (at most -43 dBc), cell_iq_skew (0.3 ps), cell_delay_spread (10 ps), device_vmax_cell and device_vmax_cell_typ_slow (1.32 V) read these figures at every corner.

## Figures of the array's cell

These figures come from the cell in `spice/dac_cell.spice`, the first cell, from the schematic, by `signoff sim signoff/txdac.toml cell` at each corner.

| Figure | typ | slow | fast |
|---|---|---|---|
| cimd3_est_dbc | -30.7 | -3.0 | -32.5 |
| image_est_dbc | -61.9 | -52.9 | -65.8 |
| iq_skew_ps (worst cell) | 0.03 | 54.2 | 0.008 |
| delay_spread_ps (w1 behind w8) | 29.8 | 44.4 | 19.3 |
| Superposition error, dB, w8 | -19.1 | 0.0 | -22.3 |
| array_supply_i_mw | 27.3 | 2.3 | 33.9 |
| array_supply_b_mw | 29.9 | 23.7 | 36.0 |
| low_gate_p_w8_ps | 99.6 | no single pulse | 104.0 |
| Plate w8, 10-90% rise and fall, ps | 50.4, 60.1 | no single pulse (peak 0.02 mV) | 33.0, 39.2 |
| Line edge at the far end, rise and fall, ps | 30.8, 26.1 | 42.9, 37.4 | 23.1, 20.4 |
| vmax_cell_v | 1.690 | 1.557 | 1.815 |

At slow no single pulse reaches a bottom plate in any weight. A plot of the four plate differences over the whole slow run shows them flat in the I-alone and Q-alone windows, apart from one lone pulse at each of two sign changes, and swinging fully only with both bits on. The superposition error is then 0 dB (the I and Q phasors vanish and B carries everything), the estimate reads -3.0 dBc and the I-to-Q phase is meaningless. This is the loss of single pulses that `doc/slow_corner.md` describes for this cell. At typical and fast the single pulses reach the plates, and the superposition error of the weights sets the estimate. The weight-1 cell runs 30 ps behind the weight-8 cell at typical. The same cell with its power PMOS at 5.43 um a unit read -27.4, -3.0 and -29.3 dBc (`doc/power_inverter_balance.md`): the short deck has no array-level term for the balance to remove.

## Figures of the development cell

These figures come from the cell of commit 907b9a8 with its nodes renamed to a_p, b_p, a_n, b_n, gate_p, gate_n, bottom_p and bottom_n, a development cell and not the one in `spice/`. Each is from the schematic, in a plain ngspice run of this deck at the corner with the kit's corner libraries (trapezoidal, 5 ps step cap), read by `model/cell_phasors.py`.

| Figure | typ | slow | fast |
|---|---|---|---|
| cimd3_est_dbc | -40.4 | -16.7 | -48.6 |
| image_est_dbc | -93.8 | -62.6 | -100.8 |
| iq_skew_ps (worst cell) | 0.003 | 0.33 (w1) | 0.001 |
| delay_spread_ps (w1 behind w8) | 24.2 | 36.6 | 16.2 |
| Superposition error, dB, worst weight | -30.1 | -8.6 | -38.0 |
| array_supply_i_mw | 87.6 | 63.9 | 109.6 |
| array_supply_b_mw | 58.8 | 46.4 | 72.3 |
| Chain high times, ps, w8 (a_p, b_p) | 200.5, 200.3 | 193.8, 196.3 | 201.1, 200.5 |
| low_gate_p_w8_ps | 95.7 | 84.0 | 96.9 |
| Plate w8, 10-90% rise and fall, ps | 48.9, 51.7 | none, peak 0.758 V | 31.2, 33.9 |
| Line edge at the far end, rise and fall, ps | 37.7, 36.0 | 54.1, 51.7 | 28.1, 28.4 |
| vmax_cell_v | 1.481 | 1.340 | 1.615 |
| CPU minutes | 7.5 | 7.1 | 8.1 |

The typical column is from a run with 26.4 ps source edges (run typ2), and the lines' far-end edges moved by less than 1 ps between that and 33.2 ps source edges, because the last stage driving ten of these cells sets them. The slow and fast columns are from runs with the committed source edges (runs slow3 and fast3).

At typical the single pulses complete their swing at every weight (plate peaks 1.22 to 1.24 V), and the cell's C-IMD3 estimate of -40.4 dBc comes from a superposition error near -31 dB in every weight. At slow the plotted bottom_p of weights 8 and 1 peaks at about 0.76 to 0.78 V of 1.08 V in a single pulse (runs slow2 and slow3), so no plate edge is printed there and the estimate falls to -16.7 dBc, as the design review records for this structure. At fast every term is smaller and the estimate reads -48.6 dBc. The weight-1 cell runs 24 ps (typical) and 37 ps (slow) behind the weight-8 cell, of which the line from head to far end is a small part. The worst device at every corner is a pre-driver NAND2 stack device of the weight-1 cell, between the pre-driver output (gate_n at typical, gate_p at slow and fast) and its stack node. In the typical plot the pre-driver outputs overshoot the rail by about 0.1 V.

The development cell holds 148 MOS, so these runs cost more than the bench's budget of 3 to 6 CPU minutes a corner, which a cell of at most 70 MOS meets.

## Figures of the first carrier-and-select cell

These figures come from the first pass of the carrier-and-select cell (68 MOS, commit 31df22d, not in the array), from the schematic, by `signoff sim signoff/txdac.toml cell` at typical and slow. The fast corner was not run.

| Figure | typ | slow |
|---|---|---|
| cimd3_est_dbc | -25.7 | -7.9 |
| image_est_dbc | -47.9 | -30.7 |
| iq_skew_ps (worst cell) | 0.61 (w2) | 13.8 (w4) |
| delay_spread_ps (w1 behind w8) | 25.1 | 33.9 |
| Superposition error, dB, worst weight | -12.7 (w8) | -0.03 (w1) |
| array_supply_i_mw | 50.4 | 20.9 |
| array_supply_b_mw | 38.3 | 28.6 |
| Chain high times, ps, w8 (a_p, b_p, a_n, b_n) | 196.2, 208.7, 198.4, 202.6 | 163.2, 200.7, 179.3, 177.6 |
| low_gate_p_w8_ps | 103.1 | none, no single pulse reaches vdd/2 |
| Plate w8, peak, 10-90% rise and fall | 1.242 V, 40.9 ps, 58.5 ps | 0.011 V, no single pulse |
| Line edge at the far end, rise and fall, ps | 29.5, 26.0 | 42.6, 37.7 |
| vmax_cell_v | 1.491 | 1.373 |
| CPU minutes, transient | about 3.0 | about 3.1 |

Every row of the cell misses at both corners. At typical the single pulses reach the plates, but the superposition error of -13 to -15 dB puts the estimate near -26 dBc. At slow, in the plotted plate difference of state 00, neither weight 8 nor weight 1 makes a single pulse in the I-alone window, weight 8 makes runts in the Q-alone window (one near full swing) while weight 1 stays near zero, and merged pulses swing fully. The estimate therefore falls to -7.9 dBc and the I-to-Q skew reads 13.8 ps. At typical the deck names the worst pair as the weight-8 cell's enable NOR2 PMOS (xen.xpb), between idle and its stack node, at 1.491 V. That node was not plotted.
