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

## Fix tried

A fix and a tighter figure were built and then left out of the tree; they stand in the history at commit 86e9187. That version computed vmax_core_v from each clock-core MOS's own terminal pairs, with the device list written from the netlists by a script, and read 1.47 V at typical for the slave latch's data NMOS before any change, so the bound's verdict held for a real device.

Plots of a 3 ns divider deck at typical showed the cause. While both devices of a latch stack are off, the node between them floats, and the large clock device (12 um PMOS, 6 um NMOS) puts its channel and overlap charge onto it as it turns off. The fix gave each stack node a dummy device of half the clock device's width, clocked in antiphase, which takes up that charge, and retrimmed the output buffers for the duty that the dummies moved. It also tied the stack nodes of deselected phase-selector NAND2 gates, which a sign change left floating and the next phase edge kicked to -0.27 V.

| Figure (quad bench, schematic, commit 86e9187) | typ | slow | fast | Row |
|---|---|---|---|---|
| vmax_core_v, V, each device's own pairs | 1.323 | 1.258 | 1.488 | 1.32 |
| quad_err_ps | 0.281 | 0.633 | 0.191 | 0.8 |
| duty_err_pct | 0.155 | 0.305 | 0.211 | 0.5 |
| iq_duty_diff_pct | 0.132 | 0.221 | 0.041 | 0.2 |
| edge_ps | 33.3 | 48.1 | 24.1 | 35 |

It met the device voltage at slow and missed typical by 3 mV (a selector NAND4 stack node against its output), but it broke the I against Q duty row at slow, which the first divider meets (0.074 %), moved the duty error at the crossed corner ss, 1.08 V, -20 C from 0.70 % to 1.37 %, and lowered the divider's highest input frequency at slow from 6.0 to 5.75 GHz. So the first divider stays. Three other latches were tried on the same deck: an inverter followed by a transmission gate held its nodes within the rails but divided only up to 4.0 GHz at slow, clock devices at the output divided wrongly or stopped at slow, and a small tie from the stack node to the output left typical at 1.31 to 1.35 V and moved the slow duty by 0.6 to 1 %.

The next attempt should keep the dummies' principle, find why they slow the duty's settling after start-up at slow, and mend the selector's NAND4 stacks and the NAND2 output that overshoots to 1.41 V as it is selected.
