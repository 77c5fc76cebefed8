# Divider start from power-up

## Failure

The static master-slave divider has a second self-consistent state besides dividing: both halves of each latch equal, with mp = mn high and sp = sn low, or the reverse. Each transparent latch passes the other latch's equal levels on, inverted, so the loop keeps the state and the LO lines stay still. A power-up brings both halves up alike and can leave the divider there. Every bench set an initial condition on mp, so no bench saw it.

The startup bench (`benches/startup.spice`) powers the clock core up from 0 V with no initial condition, each LO line loaded by 110 fF in three sections with 8 ohm between them, signs at 0. It runs two power-ups of 8 ns each: vdd and vdig in 1 ns with the clock from 1 ns, and vdd in 100 ps under a running clock. It reads the LO period on ip over the last 2 ns. On the first divider (keepers 0.4/0.8 um, `signoff sim signoff/txdac.toml startup`, schematic), ip read no period at all (no two rising edges in the window) after both power-ups at slow and at typical transistors with 1.08 V, and after one or both in some of the mismatch samples at slow. At typical and fast, 1.2 and 1.32 V, it divided.

## Cause

The keepers that cross-couple mp with mn and sp with sn are the only devices that act against equal halves. While a latch holds they pull both halves towards mid-supply, and only from there can the pair split. At 1.08 V and slow the 0.4/0.8 um keepers did not get there within a half period, so the next transparent phase drove both halves back to the rail. A netlist without mismatch also has nothing that decides which half falls, so there the split rests on rounding.

## Fix

Each keeper is now 0.5 um NMOS and 1.2 um PMOS, and the PMOS keepers on mn and sn are 1.21 um, 1 % wider than their partners, so a netlist without mismatch splits with mp low. The device count is unchanged. No deck sets an initial condition any more, and the quad and quad_core benches hold sign state 00 for 4 ns instead of 3 before their first measurement, because at slow the lines at the farthest cell settle about 2.5 ns after the supply ramp. A second bench, `benches/startup_held.spice`, starts the core in the equal state itself (supply up, clock running, initial conditions mp = mn = vdd and sp = sn = 0) and reads the same period.

| Figure (schematic) | typ | slow | fast | typ, 1.08 V |
|---|---|---|---|---|
| Divider start on lo0, 1 ns ramp, ns (startup) | 2.03 | 2.94 | 1.56 | 2.07 |
| Divider start on lo0, 100 ps ramp under the clock, ns (startup) | 1.24 | 2.15 | 0.77 | 1.28 |
| LO period on ip in the last 2 ns, both power-ups, ps (startup) | 408.16 | 408.16 | 408.16 | 408.16 |

The start figure is the first rising edge of lo0 after which every LO period lies within 2 % of 408.2 ps, counted from the start of the supply ramp, so with the 1 ns ramp it includes the 1 ns before the clock starts.

## Attempts not kept

Each was run as plain ngspice on a copy of the startup bench's fixture, schematic, not kept in the tree, at ss 1.08 V 85 C and tt 1.08 V 27 C with both power-ups, and from the equal state at ss 1.08 V -20 C. The line figures at typical are the spacings and high times of the four lines at their drivers over the last 3 ns, sign state 00, against 306.2, 204.1 and 102.1 ps and 49.8 % for the first divider.

| Change | Start | Why not kept |
|---|---|---|
| Stacks that pull mp low or mn high while the master holds, 0.5/1 to 2/4 um, master only | 1.25/2 um divided in 44 runs (8 mismatch seeds of each power-up at ss and tt 1.08 V, and the equal state at all 12 corners of process, supply and temperature); narrower or wider ones stayed in the state at slow | On the quad bench they read 16.7 ps of quadrature error and 1.8 % duty error at typical, and stopped at slow, because each stack also pulls against a master edge still moving when the hold phase begins |
| Three-device stacks that conduct only with both halves equal and the latch holding, 1/2 and 2/4 um, one or both latches | Stayed in the state at slow | |
| Keepers clocked to act only in the hold phase, 1 to 3 um | Divided by 3 to 5 at typical and slow | |
| Writes through NMOS alone, with cross-coupled PMOS loads of 1 to 2.5 um | Did not divide | The latch needs new sizes throughout |
| Stacks that conduct only with both halves equal, unclocked, 0.5 to 2 um, both latches | Stayed in the state at slow | Lines moved by 1 to 2 ps at typical |
| Keepers 0.6/1.2 um with a power-on seed in each latch (an RC node charged by a 0.3/0.6 um PMOS onto a 1 x 1 um gate, and a 0.3 um PMOS that holds mn or sn high until the node charges) | Every case within 1.8 ns | LO duty error 0.75 % at slow on the quad bench. The six added devices redraw every later mismatch sample, and the worst of the eight ssb samples read -28.97 dBc against the -30 dBc row (`signoff sim signoff/txdac.toml ssb --samples 8`). With 0.5/1.2 um keepers and the seed the quad rows held at typical and slow |
| Keepers 0.8/1.6 um alone, symmetric | Divided in every case, but up to 5.2 ns at slow | Start past the 3 ns row |
| Keepers 0.5/1.2 um with one side 2 to 2.5 % wider, NMOS, PMOS or both, in one or both latches | Within 2.6 ns | I against Q duty 0.24 to 0.44 % at slow on the quad bench, against 0.2 % |

The seeded variants were measured on the quad bench before its first sign state was lengthened to 4 ns, the others after.
