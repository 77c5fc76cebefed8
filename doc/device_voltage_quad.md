# Device voltage in the clock core

## Measurement

The quad bench prints vmax_core_v, a conservative bound on the largest voltage across any terminal pair of any clock-core device. At each time point it takes the highest and the lowest voltage over all 145 nets of the divider, phase selector and LO buffers, their ports and both rails, and the figure is the largest difference over the whole run, the supply ramp included. Every device of the core has its terminals on these nets, so no device can see more. The bound is pessimistic where the highest and the lowest net belong to different devices.

| Row | Limit | Corners |
|---|---|---|
| device_vmax_quad | at most 1.32 V | typ, slow, fast |
| device_vmax_quad_typ_slow | at most 1.32 V | typ, slow |

At the fast corner the rail itself is 1.32 V, so any overshoot of a switching node exceeds the limit there. The second row keeps typical and slow gated while the first stands pending at fast.

## Results

| Figure (quad bench, schematic) | typ | slow | fast |
|---|---|---|---|
| vmax_core_v, V | 1.740 | 1.581 | 1.876 |

These come from `signoff sim signoff/txdac.toml quad --corner typ,slow,fast -j 2 --samples 0`. Both rows fail at every corner they cover and stand in signoff/pending.

## Failure

A 4 ns copy of the quad bench at typical printed the extremes of every divider net after the first nanosecond. The stack nodes between the clock devices and the data devices of both latches leave the rails: mpu, mnu, spu and snu reach 1.456 V, and mpd, mnd, spd and snd reach -0.222 V, once per LO period in steady operation. Every other core net stays between -0.046 V and 1.27 V. Over the same copy the bound read 1.658 V after the first nanosecond.

The same copy also took all six terminal pairs of each of the 56 divider MOS. The largest is 1.473 V, between drain and source of the slave latch's data NMOS (sp against spd), so a real divider device exceeds 1.32 V at typical and the bound's verdict stands. The mechanism that pushes the stack nodes past the rails was not traced further.

## Fix

Not made. The divider's latches need stacks whose inner nodes stay within the rails, and the quad figure then needs rechecking at every corner.
