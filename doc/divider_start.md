# Divider start from power-up

## Failure

The static master-slave divider has a second self-consistent state besides dividing: both halves of each latch equal, with mp = mn high and sp = sn low, or the reverse. Each transparent latch passes the other latch's equal levels on, inverted, so the loop keeps the state and the LO lines stay still. A power-up brings both halves up alike and can leave the divider there. Every bench set an initial condition on mp, so no bench saw it.

The startup bench (`benches/startup.spice`) powers the clock core up from 0 V with no initial condition, each LO line loaded by 110 fF in three sections with 8 ohm between them, signs at 0. It runs two power-ups of 8 ns each: vdd and vdig in 1 ns with the clock from 1 ns, and vdd in 100 ps under a running clock. It reads the LO period on ip over the last 2 ns. On the first divider (keepers 0.4/0.8 um, `signoff sim signoff/txdac.toml startup`, schematic), ip read no period at all (no two rising edges in the window) after both power-ups at slow and at typical transistors with 1.08 V, and after one or both in some of the mismatch samples at slow. At typical and fast, 1.2 and 1.32 V, it divided, at typical only about 4 to 5 ns after the supply ramp.

## Cause

The keepers that cross-couple mp with mn and sp with sn are the only devices that act against equal halves. While a latch holds they pull both halves towards mid-supply, and only from there can the pair split. At 1.08 V and slow the 0.4/0.8 um keepers did not get there within a half period, so the next transparent phase drove both halves back to the rail. Plotted at slow after the 100 ps ramp, the first divider's master halves stayed together between 0.8 and 1.0 V and its slave halves between 0.05 and 0.35 V for the whole 8 ns. With the resized keepers the halves part about 1 ns after the supply and the latches then switch rail to rail. A netlist without mismatch also has nothing that decides which half falls, so there the split rests on rounding.

## Fix

Each keeper is now 0.5 um NMOS and 1.2 um PMOS, and the PMOS keepers on mn and sn are 1.21 um, 1 % wider than their partners, so a netlist without mismatch splits the same way at every start. The device count is unchanged. No deck sets an initial condition any more, and the quad and quad_core benches hold sign state 00 for 4 ns instead of 3 before their first measurement, because at slow the lines at the farthest cell settle about 2.5 ns after the supply ramp. A second bench, `benches/startup_held.spice`, starts the core in the equal state itself (supply up, clock running, initial conditions mp = mn = vdd and sp = sn = 0) and reads the same period.

| Figure (schematic) | typ | slow | fast | typ, 1.08 V |
|---|---|---|---|---|
| Divider start on lo0, 1 ns ramp, ns (startup) | 2.03 | 2.94 | 1.56 | 2.07 |
| Divider start on lo0, 100 ps ramp under the clock, ns (startup) | 1.24 | 2.15 | 0.77 | 1.28 |
| LO period on ip in the last 2 ns, both power-ups, ps (startup) | 408.16 | 408.16 | 408.16 | 408.16 |

In the CI job at commit a366de2 (schematic) the quad bench read a quadrature error of 0.31, 0.27 and 0.24 ps, an LO duty error of 0.35, 0.22 and 0.16 % and I against Q duty of 0.14, 0.12 and 0.05 % at typical, slow and fast, against 0.49, 0.26 and 0.22 ps, 0.32, 0.26 and 0.08 % and 0.18, 0.08 and 0.04 % for the first divider with its initial condition. The worst of the eight ssb mismatch samples read -30.08 dBc (sample 7) against -30.04 dBc, and the divider sweep at slow reaches 5.75 GHz against 6.0 GHz (`doc/divider_speed.md`). On the eight mismatch samples at each corner the start after the 1 ns ramp was at most 2.53 ns, and four of the eight ssb samples at typical (1, 5, 7 and 8) started in the other phase, 204 ps away, with their data change still within 17 ps of mid-pulse.

The start figure is the first rising edge of lo0 after which every LO period lies within 2 % of 408.2 ps, counted from the start of the supply ramp, so with the 1 ns ramp it includes the 1 ns before the clock starts.

`make startup` runs both benches at the 12 corners of process (ss, tt, ff with their matching passives), supply (1.08 and 1.32 V) and temperature (-20 and 85 C), as plain ngspice runs of `benches/crossings.py` with gear integration, schematic. Every run divided, with an LO period of 408.15 to 408.16 ps, and left the equal state within 2.6 ns. The start after the 1 ns ramp was at most 2.94 ns except at ss, 1.08 V, -20 C, where it took 3.55 ns (2.76 ns after the 100 ps ramp), past the 3 ns of the start rows, which judge the process corners alone.

| Start, ns (make startup) | ss 1.08 V | ss 1.32 V | tt 1.08 V | tt 1.32 V | ff 1.08 V | ff 1.32 V |
|---|---|---|---|---|---|---|
| 1 ns ramp, -20 / 85 C | 3.55 / 2.94 | 2.03 / 1.63 | 2.48 / 2.07 | 1.59 / 1.60 | 2.03 / 1.63 | 1.56 / 1.78 |
| 100 ps ramp, -20 / 85 C | 2.76 / 2.15 | 0.82 / 1.24 | 1.28 / 0.87 | 0.79 / 0.80 | 1.24 / 0.83 | 0.77 / 0.78 |
| From the equal state, -20 / 85 C | 1.95 / 2.56 | 0.62 / 1.04 | 1.08 / 1.08 | 0.59 / 0.60 | 0.62 / 0.62 | 0.56 / 0.57 |

## Attempts not kept

Each was run as plain ngspice on a copy of the startup bench's fixture, schematic, not kept in the tree, at ss 1.08 V 85 C and tt 1.08 V 27 C with both power-ups, and from the equal state at ss 1.08 V -20 C. The line figures at typical are the spacings and high times of the four lines at their drivers over the last 3 ns, sign state 00, against 306.2, 204.1 and 102.1 ps and 49.8 % for the first divider.

| Change | Start | Why not kept |
|---|---|---|
| Stacks that pull mp low or mn high while the master holds, 0.5/1 to 2/4 um, master only | 1.25/2 um divided in 44 runs (8 mismatch seeds of each power-up at ss and tt 1.08 V, and the equal state at all 12 corners of process, supply and temperature); other sizes stayed in the state in at least one case at slow | On the quad bench they read 16.7 ps of quadrature error and 1.8 % duty error at typical, and the lines stopped at slow. Each stack conducts whenever the other half is high in the hold phase, so it can act on an edge that is still moving; this was not traced in the waveforms |
| Three-device stacks that conduct only with both halves equal and the latch holding, 1/2 and 2/4 um, one or both latches | Stayed in the state at slow | |
| Keepers clocked to act only in the hold phase, 1 to 3 um | The lines stayed still or ran at periods of 630 to 1,090 ps at typical and slow | |
| Writes through NMOS alone, with cross-coupled PMOS loads of 1 to 2.5 um | Did not divide by 2 at any corner tried | The latch needs new sizes throughout |
| Stacks that conduct only with both halves equal, unclocked, 0.5 to 2 um, both latches | Stayed in the state at slow | Lines moved by 1 to 5 ps at typical |
| Keepers 0.6/1.2 um with a power-on seed in each latch (an RC node charged by a 0.3/0.6 um PMOS onto a 1 x 1 um gate, and a 0.3 um PMOS that holds mn or sn high until the node charges) | Every case within 1.8 ns | LO duty error 0.75 % at slow on the quad bench. The six added devices redraw every later mismatch sample, and the worst of the eight ssb samples read -28.97 dBc against the -30 dBc row (`signoff sim signoff/txdac.toml ssb --samples 8`). With 0.5/1.2 um keepers and the seed the quad rows held at every corner |
| Keepers 0.8/1.6 um alone, symmetric | Divided in every case, but up to 5.2 ns at slow | Start past the 3 ns row |
| Keepers 0.5/1.2 um with one side 2 to 2.5 % wider, NMOS, PMOS or both, in one or both latches | Within 2.6 ns | I against Q duty 0.24 to 0.44 % at slow on the quad bench, against 0.2 % |

The seeded variants were measured on the quad bench before its first sign state was lengthened to 4 ns, the others after.
