# Clock core layout

The clock core (divider, phase selector and LO buffers, 276 MOS) is drawn by `layout/clock_core.py` from the kit's PCells. The script reads every device's w, l and ng from `spice/divider.spice`, `spice/phase_selector.spice` and `spice/lo_buffer.spice` each time it runs, so the drawing follows the netlists and no size is written twice. It writes `build/layout/clock_core.gds`, and `make layout` also writes the schematic that LVS compares with it, `build/lvs/`, which is the block files without their estimated wire loads (the kit's cparasitic, which LVS refuses as an ideal element). The whole-circuit benches still simulate the block files with those loads, because the extracted core does not yet meet the quad row (see Results). Build it and sign it off with:

```
make layout
signoff run signoff/clock_core.toml
```

![Clock core layout](clock_core_layout.png)

The plot above is made by `python3 layout/plot_layout.py` from the GDS that `make layout` draws at commit a366de2, with the divider keepers of 0.5/1.2 um (126 x 360 um).

## How it is drawn

The core is two halves mirrored about a vertical axis. The I half (master latch and the lo0 and lo180 buffers, the ip and in multiplexers, the ip and in LO chains, the c1 and c3 decoders) lies left of the axis, and every device of the Q half is the mirror image of its partner there, with the partner's own sizes. The devices stand in stripes, each an NMOS row with a PMOS row above it, from the bottom:

| Stripe | Left half | Right half |
|---|---|---|
| 1 | Master latch and its keepers, ckn input inverter and aligner, first lo0 and lo180 buffer stages | Slave latch, ckp input inverter and aligner, first lo90 and lo270 stages |
| 2 | Second and third lo0 and lo180 stages | Second and third lo90 and lo270 stages |
| 3 | sign_i inverter, c1 and c3 decoders | sign_q inverter, c2 and c4 decoders |
| 4 | ip multiplexer (NAND2 selects, cyclic NAND4) | qp multiplexer |
| 5 | ip and in LO chains, back-to-back pairs of the selector and of the buffer | qp and qn LO chains and pairs |
| 6 | in multiplexer | qn multiplexer |

The LO chains sit between the two multiplexer stripes, so ip_sel and in_sel run over alike lengths. Where an NMOS row and its PMOS row list partners one for one, the two devices share a column, and the gates of an inverter meet on one straight Metal1 line. Every row half starts with a tap, then a dummy, and ends with a dummy and a tap. A dummy has the gate length and finger width of its neighbour, two fingers, and every terminal on its rail. Taps stand at most 24 um apart, and each half of a PMOS row has one NWell over it and its ntap1s.

Sources and drains leave a row on the side away from the gates, and every terminal reaches a Metal2 track of its own net by a straight Metal1 stub and a via. Each row has a band of tracks on each side. A net that touches more than one band has a Metal3 trunk near its devices, and every trunk reserves its mirror image for the partner net, so the Q half stays the mirror of the I half. A net and its mirror image share one track.

The four LO lines (ip, in, qp, qn) run on Metal3 up the middle to the top edge, between ground shields (from the axis outwards on each side: vss, ip or qp, vss, in or qn, vss), and in every band they touch, each line's track lies between two vss tracks. Both lines of a half have tracks of one span in every band, so all four lines have the same length, width, via count and neighbours. The four divider phases (lo0, lo90, lo180, lo270) get tracks of one span with a vss track between each pair, and the clock pair, the first divider buffer outputs, the NAND2 outputs, the selector outputs and the LO chain nets get tracks of one span per group.

## Results

Every figure in the first table comes from one run of `signoff run signoff/clock_core.toml` on the first clock core as it stands in the tree, and the quad figures are from the extracted core (Magic, capacitance only) driving the array's schematic.

| Check or figure | Result |
|---|---|
| DRC, kit KLayout deck (density and antenna rules not run) | no violation |
| LVS | 276 devices and 10 ports match |
| Area, clock_core.area_um2 | 45,446 um² |
| Extracted wiring capacitance, clock_core.wiring_fF | 2,074 fF in all |
| quad_error_core (at most 0.8 ps), typ / slow / fast | **14.7** / **no value** / **4.54** ps |
| Planted layout fault (lo_shield_on_line) | caught by LVS |

At slow the deck stops with "no falling edge on ip in state 10". A rerun of that deck from the CI job at commit b33c016, with the lines and the divider phases saved and plotted, shows why: the extracted divider misses clock edges at slow, so its phases repeat about every 830 ps instead of every 408 ps, and the lines at the far cell follow them. The latch outputs carry about ten times the wire that the divider was sized for (see Wire load and coupling in the divider). The row stands open in `signoff/pending`.

The figures below come from the drawing of the core with stack-node dummies (312 MOS, commit 587cd3d), where the causes were examined. That drawing read 10.34 ps at typ, 3.47 ps at fast and no value at slow, with 53,145 um² and 2,377 fF of wiring.

| Net, extracted wiring capacitance (core with stack-node dummies) | fF |
|---|---|
| Latch outputs mp, mn, sp, sn | 19 to 20 |
| Divider clocks ckp, ckn | 50, 52 |
| LO phases lo0 to lo270 | 70 each |
| Selector outputs ip_sel to qn_sel | 47 |
| LO lines ip, in, qp, qn | 68 each |

The schematic carries estimated wire loads of 2 fF on each latch output, 4 fF on each divider clock, 10 fF on each phase and 4 fF on each LO line.

On that drawing the deck stopped at slow with "no falling edge on qp in state 00". At typ every sign state shows one line whose duty is 3.3 to 4.8 % short, and that line is the one that carries lo270 in that state (quad_core at typ, extracted, edges from the run log).

On the same drawing, the whole-circuit quad bench gave the same quadrature error with the extracted core at typ. Both columns come from `signoff sim signoff/txdac.toml quad --corner typ --samples 0`, the first on a copy of commit f394dc4 (the core's schematic with its estimated wire loads), the second with the clock core's layout key set in `signoff/txdac.toml`. The array is on its schematic in both:

| quad bench at typ | Schematic core with estimated wire loads | Extracted core |
|---|---|---|
| quad_err_ps (at most 0.8) | 0.29 | **10.34** |
| duty_err_pct (at most 0.5) | 0.15 | **4.76** |
| iq_duty_diff_pct (at most 0.2) | 0.13 | **4.67** |
| edge_ps (at most 35) | 32.6 | **41.4** |
| vmax_core_v (at most 1.32) | 1.31 | 1.27 |

The run with the extracted core was not repeated at slow or fast.

## Wire load and coupling in the divider

The divider is sized for a couple of femtofarads of wire on each latch output. The first drawings gave it far more, and the attempts below were each simulated on quad_core at typ with the extracted core:

| Attempt | Latch output load, fF | Result at typ |
|---|---|---|
| Every trunk in a zone on the axis, rows far apart | 108 | The latches did not toggle |
| Trunks near their devices, data and keeper devices next to the axis | 34 | The divider divided erratically and stopped in state 11 |
| NMOS and PMOS rows in stripes with shared columns and joined gates, one trunk per mirrored pair | 20 | 12.87 ps |
| A net and its mirror image on one track | 20 | 8.85 ps |
| LO chains between the multiplexers, ground tracks between phases, matched spans | 20 | 10.34 ps |
| As the last, with a ground track between every two signal tracks (not kept) | 26 to 28 | The deck stopped with no falling edge on qn in state 00 |

Two checks outside the committed tree show where the remaining error comes from, both at typ:

| Check | quad_err_ps |
|---|---|
| Schematic core with 20 fF (cparasitic) on each of mp, mn, sp and sn and no other wire load, `signoff sim signoff/clock_core.toml quad_core --corner typ --schematic` on a copy | 0.31 |
| Extracted core with every coupling capacitor between two nets other than vss split into two capacitors to vss, the quad_core deck of the typ run in plain ngspice | 3.98 |
| Extracted core as drawn | 10.34 |

The latch load alone therefore costs little at typ, and about 6 ps of the error comes from coupling between switching nets. The 4 ps left without coupling show up mostly as the in line running up to 6 ps early against ip. The ip and in paths lie in different stripes and are not mirror images of each other, so their loads can differ where the groups of matched spans do not reach. Why the deck stops at slow was not examined. Grounding every track apart lengthened the wiring enough to stop the divider, so ground tracks alone do not help here. A layout that meets the row needs a compact latch pair with latch outputs a few micrometres long, the ip and in multiplexers in one stripe, and ground between every pair of switching tracks.

## Planted fault

`tests/faults/lo_shield_on_line.patch` draws the second ground shield of the LO bundle in the slot of the in and qn lines, which shorts both lines to vss on Metal3. signoff builds the patched copy with `make layout`, and its LVS must fail. It does, with "the ports vss and in are shorted".
