# Device voltage in the clock core

## Measurement

The quad testbench prints vmax_core_v, the largest voltage across any terminal pair (drain, gate, source, bulk) of any clock-core MOS over the whole run, supply ramp and sign changes included. The device list comes from the netlists. `python3 benches/core_devices.py` reads spice/clock_core.spice and the three blocks it includes, maps every MOS terminal to its net in the quad testbench and writes two files that the testbench includes:

| File | Contents |
|---|---|
| benches/quad_core_saves.spice | a save for every net that a clock-core MOS touches |
| benches/quad_core_pairs.spice | the maximum over time of each distinct terminal pair, the figure and the worst device |

Both files say in their first line that they are generated. You must rerun the script after any change to the divider, the phase selector or the LO buffers, and commit its output with the netlist. A pair whose voltage cannot be read stops the testbench with exit status 1. The testbench also prints the worst pair of each block (vmax_xdiv_v, vmax_xsel_v, vmax_xbuf_v), which no row reads.

| Row | Limit | Corners |
|---|---|---|
| device_vmax_quad | at most 1.32 V | typ, slow, fast |
| device_vmax_quad_typ_slow | at most 1.32 V | typ, slow |

At the fast corner the rail itself is 1.32 V, so any overshoot of a switching node exceeds the limit there. The second row keeps typical and slow gated while the first stands pending at fast.

## Divider latches

Each divider latch is a pair of clocked inverters with the clock devices (12/6 um) at the rails and the data devices (4/2 um) at the output. While both devices of a stack are off, the node between them (mpu, mnu, spu, snu on the PMOS side, mpd, mnd, spd, snd on the NMOS side) floats. When the clock device turns off, its channel charge and overlap charge land on that node. A 3 ns run of the divider with the phase selector as load at typical, plotted over one LO period, showed mpu rising to 1.46 V as ckn rose while sp held the data PMOS off, and mpd falling to -0.23 V as ckp fell while sp was low. The slave data NMOS then saw 1.49 V between sp and spd.

Each stack node now carries a dummy device with drain and source on the node, half the width of the clock device (6 um PMOS, 3 um NMOS) and clocked in antiphase. As the clock device turns off, the dummy turns on and takes up the charge that was injected. In the same run the stack nodes stay between -0.08 V and 1.28 V, and the worst divider pair is 1.30 V, across the phase aligner (ckp against ckn, which overshoot the rails by about 0.07 V from the input inverters).

The dummies cost the divider output 1.3% of duty at typical and 2.5% at slow. The likely reason is that the stack node no longer starts above vdd when the latch output has to rise, which this testbench did not trace further. The output buffers take this back. The third stage moved from 14/7 um to 14.9/6.1 um, which has about the same ratio of slow to typical shift as the dummies, and the first stage moved from 1.19/0.61 um to 1.184/0.616 um to trim the slow corner alone. The first stage is very sensitive (0.03 um moves the slow duty by 4%), because the latch output it senses rises in about 120 ps at slow.

## Phase selector

Once the divider stack nodes were held (first with the ties described under Other attempts), the whole-run figure at typical read 1.50 V in the phase selector, between the output and the stack node of a deselected NAND2 (in_y2 against in_y2_m). A 3.2 ns run of divider and selector with sign changes at 1.5, 2.0 and 2.5 ns, plotted around each change, showed the cause. Right after a NAND2 is deselected its stack node is still at 0 V and floating, and the next falling edge of its phase kicks it to -0.27 V while the output sits at vdd. The decode NAND's stack nodes (c1_m to c4_m) did the same, down to -0.21 V.

Each NAND2 now has a 0.5 um NMOS from output to stack node, gated by the select complement (c1_n to c4_n). While the gate is deselected, this holds the stack node near vdd - Vt, as it would be after the first rising edge of its phase. Each decode NAND has a 0.5 um NMOS between its output and its stack node, gated by the complement of its lower input, which does the same while the lower device is off. In the sign-change run the NAND2 stack nodes then stay above -0.11 V and the decode stack nodes above -0.05 V.

The selector still holds the worst pairs of the core. In the sign-change run a NAND2 output rose to 1.41 V as it was selected, when its select and phase inputs rose together (qn_y4 after the sign_q change), and the stack nodes of the NAND4 reached -0.19 V while its output rose. These are not mended.

## Results

| Figure (quad testbench, schematic) | typ | slow | fast |
|---|---|---|---|
| vmax_core_v, V, before | 1.740 (bound over all nets) | 1.581 (bound) | 1.876 (bound) |
| vmax_core_v, V, now | 1.323 | 1.258 | 1.488 |
| vmax_xdiv_v, V, now | 1.307 | 1.199 | 1.408 |
| vmax_xsel_v, V, now | 1.323 | 1.258 | 1.488 |
| vmax_xbuf_v, V, now | 1.298 | 1.181 | 1.418 |

The figures come from `signoff sim signoff/txdac.toml quad --corner typ --samples 0` and `signoff sim signoff/txdac.toml quad --corner slow,fast -j 2 --samples 0`. The slow corner passes. At typical the worst pair is a NAND4 stack node of the selector against its output (in_s21 against in_sel), 3 mV over the limit, so both rows stay open. The other quad rows read as follows in the same runs.

| Figure (quad testbench, schematic) | typ | slow | fast | Row |
|---|---|---|---|---|
| quad_err_ps | 0.281 | 0.633 | 0.191 | 0.8 |
| duty_err_pct | 0.155 | 0.305 | 0.211 | 0.5 |
| iq_duty_diff_pct | 0.132 | 0.221 | 0.041 | 0.2 |
| edge_ps | 33.3 | 48.1 | 24.1 | 35 |
| div_start_ns | 0.186 | 0.273 | | 3 |

The I/Q duty difference at slow now misses. It comes from sign state 00 alone, the first state after start-up, where ip reads 50.08%, qp 50.22%, in 50.20% and qn 50.30%. In the three later states the four lines stay within 0.05% of each other. At slow the divider's output duty still moves by 0.05% per LO period at 2 ns with the dummies, against 0.02% before, which may leave the lines unsettled when state 00 is measured. The quadrature error at slow also grew from 0.26 ps to 0.63 ps, and the LO edge at slow reads 48.1 ps against 47.9 ps before. Neither is traced yet. The crossed corner ss_cold (ss, 1.08 V, -20 C, `make crossings CROSSING_BENCHES=quad CROSSING_CORNERS=ss_cold`) now reads a duty error of 1.37% against 0.70% before, with vmax_core_v at 1.294 V, so the first buffer stage's trim does not hold over temperature at the slow process.

## Other attempts

Three other latches were tried on the same 3 ns testbench before the dummies, at typical and slow.

| Latch | Stack nodes at typical | Divides at slow, 4.9 GHz clock |
|---|---|---|
| inverter at the rails followed by a transmission gate (12/6 and 6/3 um) | within -0.04 V and 1.29 V | no, 4.0 GHz at most on the divider testbench |
| clocked inverter with the clock devices at the output (12/6, 8/4 and 6/3 um) | up to 1.34 V | no, lo0 runs at a quarter of the clock frequency instead of half, or stops |
| clock devices at the rails with a small tie from stack node to output, on while the latch holds (0.4/0.3 to 0.8/0.4 um) | up to 1.31 to 1.35 V | yes up to 0.7/0.35 um, but the duty at slow moved by 0.6 to 1% |

Both latches with a gate next to the output are too slow at 1.08 V. The series gate adds its drain capacitance to the latch output, and an earlier divider with the clock devices at the output failed the same way (see Divider latch speed). The tie closed the overshoot at the clock's falling edge only partly, because a tie small enough to leave the held output alone cannot discharge the stack node within the clock edge. A quad run at typical and slow with the 0.4/0.3 um tie read the lo_edge figure at slow 0.4 ps worse and the duty error at slow at 0.47%.
