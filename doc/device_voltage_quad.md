# Device voltage in the clock core

## Design

The clock core in the tree is the first one, and its devices exceed 1.32 V at every corner. While both devices of a divider latch stack are off, the node between them floats, and the large clock device (12 um PMOS, 6 um NMOS) puts its channel and overlap charge onto it as it turns off. This pushes the stack nodes to 1.456 V and -0.222 V at typical.

A fix that keeps every device within 1.32 V at typical and slow was built and then taken back (attempt I below, commit fbfc76b). Each stack node had a dummy device of half the clock device's width, clocked in antiphase, which takes up that charge, with the last buffer stages retrimmed for the duty (P/N 14.9/6.1 um) and a first buffer inverter of 0.924/1.776 um, 1.5 times the first divider's, which settles within a half period at slow. The phase selector tied the stack node of every deselected NAND2 and of the decode gates to about vdd - Vt, so a sign change can't leave them floating at 0 V where the next phase edge kicked them to -0.27 V, and its select PMOS ran from four inverters of their own (c1_p to c4_p), so c1 to c4 drive only the select NMOS.

In the CI job at commit 5f4c0ce, that clock core met every quad row and improved the image at every corner (ssb at typical, slow and fast: -55.5, -42.2 and -43.5 dBc, against -49.0, -38.0 and -41.9 with the first core), and C-IMD3 at typical read -30.4 dBc. But the eight mismatch samples of the ssb bench at typical read -39.7, -39.3, -36.3, -42.7, -27.9, -32.5, -45.6 and -32.5 dBc, so image_mismatch, which the first core meets at -30.04 dBc, failed by 2.1 dB on sample 5. The added devices draw mismatch of their own and change every sample, and the first core's margin of 0.04 dB was never enough to absorb that. The first core stays until the mismatch work gives the image margin.

## Measurement

The quad bench prints vmax_core_v, the largest voltage across any terminal pair of any clock-core MOS over the whole run, the supply ramp included. benches/core_devices.py reads spice/clock_core.spice and its three blocks and lists every MOS with the four bench nets that it connects to. It writes two files that the bench includes. benches/quad_core_saves.spice saves each of those nets, and benches/quad_core_pairs.spice takes the six terminal pairs of every device, prints the worst device and pair, one figure per block (vmax_xdiv_v, vmax_xsel_v, vmax_xbuf_v) and the figure itself. A pair whose voltages can't be read stops the deck with exit status 1.

You must run `python3 benches/core_devices.py` after every change to a clock-core netlist. tests/test_core_devices.py fails when the committed files differ from what the script writes, or when the script misses a MOS line of the three blocks.

Earlier versions of the bench printed a bound, the spread of all core nets at each instant, which pairs nets of different devices. For the first clock core it read 1.744 V at typical in the CI job at commit 06f94ad, where the per-device figure of the same netlists is 1.510 V.

| Row | Limit | Corners |
|---|---|---|
| device_vmax_quad | at most 1.32 V | typ, slow, fast |
| device_vmax_quad_typ_slow | at most 1.32 V | typ, slow |

At the fast corner the rail itself is 1.32 V, so any overshoot of a switching node exceeds the limit there. The second row keeps typical and slow gated while the first stands pending at fast.

## Results

Every figure below comes from `signoff sim signoff/txdac.toml quad --corner CORNER --samples 0` on the schematic.

| Figure (quad bench, schematic) | typ | slow | fast | Row |
|---|---|---|---|---|
| vmax_core_v, V, first clock core (in the tree) | 1.510 | 1.358 | 1.628 | 1.32 |
| vmax_core_v, V, attempt I (commit fbfc76b) | 1.307 | 1.201 | 1.420 | 1.32 |
| worst device, attempt I | divider phase aligner (ckn against ckp) | divider phase aligner | NAND4 stack device (in_sel against in_s21) | |
| vmax_xdiv_v / vmax_xsel_v / vmax_xbuf_v, V, attempt I | 1.307 / 1.297 / 1.298 | 1.201 / 1.172 / 1.182 | 1.408 / 1.420 / 1.419 | |
| quad_err_ps, attempt I | 0.287 | 0.188 | 0.211 | 0.8 |
| duty_err_pct, attempt I | 0.153 | 0.125 | 0.184 | 0.5 |
| iq_duty_diff_pct, attempt I | 0.129 | 0.060 | 0.043 | 0.2 |
| edge_ps, attempt I | 32.6 | 47.5 | 23.7 | 35 |
| div_start_ns, attempt I | 0.181 | 0.263 | 0.141 | 3 |
| core_supply_mw, attempt I | 12.81 | 9.67 | 16.30 | |

With the first core both device-voltage rows stand open in signoff/pending. Attempt I met typical and slow, and read 1.420 V at fast against the aim of 1.40 V. At fast the worst devices of all three blocks lie within 12 mV of each other, and every one is a switching node about 0.1 V past a 1.32 V rail, so no single block sets the figure.

## Failure

The tried fix at commit 86e9187 (dummies, retrimmed buffers and selector ties) read iq_duty_diff_pct 0.219 % at slow against 0.2 %, where the first divider read 0.076 %. Per-period duties of the four lines at the array ends, read from the slow run's waveforms, show the cause. The bench measures sign state 00 at 2.2 ns, which at slow is within the start-up transient of the duty. The I against Q difference of the tried fix read 3.47, 0.81 and 0.22 % in the three LO periods that end with the bench's window, and about 0.05 % in every later state. The first divider decayed at the same rate from a smaller start (1.88, 0.30, 0.08 %).

A deck of the divider and selector alone at slow reproduced the decay at the divider outputs, while the latch outputs repeated exactly from the first LO period. The memory sits in the first buffer inverter, whose output did not reach the rails within a half period, and the dummies slowed the latch output edge that drives it. A first inverter of 1.5 times the width settled the duty error by a factor of about 10 per period. Twice the width loaded the latch enough to settle more slowly than before. With the wider inverter the tried fix reads 0.058 % at slow with the bench unchanged.

## Attempts

Every figure in this table comes from the quad bench on the schematic, run as above.

| Version | vmax_core_v typ / slow / fast, V | quad_err_ps typ / slow | duty_err_pct typ / slow | iq_duty_diff_pct typ / slow | edge_ps slow | Kept |
|---|---|---|---|---|---|---|
| First clock core | 1.510 / 1.358 / 1.628 | 0.493 / 0.261 | 0.321 / 0.258 | 0.180 / 0.076 | 47.59 | no, typ and slow over 1.32 V |
| Tried fix (86e9187) | 1.325 / 1.259 / 1.492 | 0.275 / 0.632 | 0.165 / 0.308 | 0.128 / 0.219 | 47.79 | no, iq at slow |
| A: tried fix, select inverter PMOS 8 to 4 um, bench with a 4 ns first state | 1.319 / 1.250 / not run | 0.275 / 0.170 | 0.164 / 0.235 | 0.128 / 0.053 | 47.76 | no, see below |
| B: tried fix, first buffer inverter 1.5 times wider | 1.327 / 1.252 / 1.459 | 0.286 / 0.186 | 0.156 / 0.126 | 0.129 / 0.058 | 47.54 | no, typ over 1.32 V |
| C: B with select inverter PMOS 8 to 4 um | 1.365 / 1.246 / not run | 0.292 / 0.189 | 0.155 / 0.126 | 0.130 / 0.059 | 47.54 | no |
| D: B with the NAND2 ties to vss (0.3/0.5 um) | 1.348 / not run | 0.432 / not run | 0.269 / not run | 0.125 / not run | not run | no |
| E: D with select inverter PMOS 4 um, or 3 um | 1.326, 1.329 / not run | 0.441 / not run | 0.270 / not run | 0.127 / not run | not run | no |
| F: B with select inverter NMOS 8 um, and PMOS 8 or 6 um | 1.349, 1.365 / not run | 0.288 / not run | 0.156 / not run | 0.128 / not run | not run | no |
| G: B and D with the select inverter 8/16 um | 1.360 (B), 1.377 (D) / not run | 0.292 / not run | 0.157 / not run | 0.130 / not run | not run | no |
| H: B with a 0.6/0.3 um MOS capacitor on each NAND4 stack node | 1.321 / not run | 0.708 | 0.497 | 0.234 | not run | no, iq at typ |
| I: B with separate select PMOS inverters | 1.307 / 1.201 / 1.420 | 0.287 / 0.188 | 0.153 / 0.125 | 0.129 / 0.060 | 47.54 | no, image_mismatch in CI |

Attempt A lengthened the first sign state, so the bench's windows opened after the start-up transient. Its typical figure changed with the bench timing, because the worst event, a NAND2 output kicked as it is selected, depends on where the sign change falls in the LO period. With the bench unchanged, the same slower select edge read 1.365 V (C). The bench was therefore left as it was. Attempts C to G varied the timing of the select lines and the NAND2 ties. A slower rising c kept the NAND4 stack nodes from being kicked below vss but left the newly selected NAND2 weakly pulled down for longer, a faster c did the opposite, and neither brought both below 1.32 V. Attempt H held the NAND4 stack nodes but loaded the NAND4 enough to break the I against Q duty. Attempt I separated the two roles of c.

## Timing seen by the data path

Attempt I moves the LO edges and the select line that the data path is timed against. The phase bench, which measures data_phase_ps and sign_lag_ps as the ssb bench does, was run on the first clock core and on attempt I (`signoff sim signoff/txdac.toml phase --corner CORNER --samples 0`, schematic). The ssb bench with attempt I ran in the CI job at commit 5f4c0ce.

| Figure (phase bench, schematic) | typ | slow | fast | Row on ssb |
|---|---|---|---|---|
| data_phase_ps, first clock core | -5.69 | -3.80 | 4.71 | within 25 |
| data_phase_ps, attempt I | 0.82 | -6.60 | 9.24 | within 25 |
| sign_lag_ps, first clock core | 3.80 | 0.97 | 1.86 | within 100 |
| sign_lag_ps, attempt I | 6.27 | 5.74 | 3.75 | within 100 |

## Crossed corner

`make crossings CROSSING_BENCHES=quad CROSSING_CORNERS=ss_cold` (ss, 1.08 V, -20 C, schematic) reads vmax_core_v 1.211 V, quad_err_ps 0.290, iq_duty_diff_pct 0.100, edge_ps 45.0 and duty_err_pct 1.02 %, against 0.70 % for the first clock core and 1.37 % for the fix at commit 86e9187. Every line is 0.77 to 1.02 % long in every sign state there, while at typ, slow and fast the sixteen line duties average -0.04, -0.01 and +0.11 %. The error is a common offset that moves with temperature, so a trim of the buffers that removes it at ss_cold would move the three locked corners by as much. It stays open in signoff/pending.

## What is left

The bench changes the signs three times (00 to 10, 10 to 01, 01 to 11), each at one LO phase. The selector's worst events happen at sign changes and move with their phase, so these three don't bound every sign change in use. Sign changes of both bits at once, and the other LO phases, are measured by no bench yet, and signoff/pending holds that as an open item.

With attempt I, divider, selector and buffers each read about 1.41 to 1.42 V at fast, so a lower fast figure needs every switching node to overshoot its rail by less, not one fix in one block.
