phase: data phase, sign lag and LO pulse widths at sign changes, clock core with the LO line load and one data_delay

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/clock_core.spice
.include ../spice/dac_array.spice
.include logic.spice
.model logic_codes d_state(state_file="$ROOT/tests/cases/phase_codes.txt" clk_delay=10p reset_delay=10p)

.param lo_period={1/2.45e9}
.param clk_period={lo_period/2}
.param clk_edge=31.25p

* Keep equal to bb_delay in txdac_bench.spice
.param bb_delay=1.158n

* Ramp both supplies
vdd vdd 0 pwl(0 0 1n {vdd})
vdig vdig 0 pwl(0 0 1n {vdig})

* Bench clock through 50 ohm, 25 ps 10-90 % edges
vclk_p clk_p_source 0 pulse(0 {vdd} 1n {clk_edge} {clk_edge} {clk_period/2-clk_edge} {clk_period})
rclk_p clk_p_source clk_p 50
vclk_n clk_n_source 0 pulse({vdd} 0 1n {clk_edge} {clk_edge} {clk_period/2-clk_edge} {clk_period})
rclk_n clk_n_source clk_n 50

* Baseband clock, locked to the bench clock, with a point at mid-swing on each edge
vbbclk bbclk_source 0 pwl(0 0 {clk_edge/2} {vdig/2} {clk_edge} {vdig} {8*clk_period} {vdig}
+ {8*clk_period+clk_edge/2} {vdig/2} {8*clk_period+clk_edge} 0 {16*clk_period} 0) r=0 td={bb_delay}
rbbclk bbclk_source bbclk 50

* Clock core
xcore vdd 0 clk_p clk_n sign_i sign_q ip qp in qn clock_core

* LO lines as in dac_array, three sections
xrip1 ip ip_mid 0 rsil w=2u l=1u
xrip2 ip_mid ip_end 0 rsil w=2u l=1u
xrqp1 qp qp_mid 0 rsil w=2u l=1u
xrqp2 qp_mid qp_end 0 rsil w=2u l=1u
xrin1 in in_mid 0 rsil w=2u l=1u
xrin2 in_mid in_end 0 rsil w=2u l=1u
xrqn1 qn qn_mid 0 rsil w=2u l=1u
xrqn2 qn_mid qn_end 0 rsil w=2u l=1u
xlip0 ip 0 cparasitic c=10f
xlip1 ip_mid 0 cparasitic c=10f
xlip2 ip_end 0 cparasitic c=10f
xlqp0 qp 0 cparasitic c=10f
xlqp1 qp_mid 0 cparasitic c=10f
xlqp2 qp_end 0 cparasitic c=10f
xlin0 in 0 cparasitic c=10f
xlin1 in_mid 0 cparasitic c=10f
xlin2 in_end 0 cparasitic c=10f
xlqn0 qn 0 cparasitic c=10f
xlqn1 qn_mid 0 cparasitic c=10f
xlqn2 qn_end 0 cparasitic c=10f

* Cell inputs on the LO lines, four cells at the driver, three at mid and three at the end
* Each cell puts two NAND3 inputs (three 0.7u NMOS and one 1.1u PMOS each) on every LO line. The
* load is gate-only devices of the same total width, which must follow any change to dac_cell.
.subckt phase_cell_load vdd vss line cells=1
xmn vss line vss vss sg13_lv_nmos w={cells*4.2u} l=0.13u ng={2*cells} as={cells*0.75p} ad={cells*0.75p} ps={cells*8.4u} pd={cells*8.4u}
xmp vdd line vdd vdd sg13_lv_pmos w={cells*2.2u} l=0.13u ng={2*cells} as={cells*0.4p} ad={cells*0.4p} ps={cells*4.4u} pd={cells*4.4u}
.ends phase_cell_load
xcip0 vdd 0 ip phase_cell_load cells=4
xcip1 vdd 0 ip_mid phase_cell_load cells=3
xcip2 vdd 0 ip_end phase_cell_load cells=3
xcqp0 vdd 0 qp phase_cell_load cells=4
xcqp1 vdd 0 qp_mid phase_cell_load cells=3
xcqp2 vdd 0 qp_end phase_cell_load cells=3
xcin0 vdd 0 in phase_cell_load cells=4
xcin1 vdd 0 in_mid phase_cell_load cells=3
xcin2 vdd 0 in_end phase_cell_load cells=3
xcqn0 vdd 0 qn phase_cell_load cells=4
xcqn1 vdd 0 qn_mid phase_cell_load cells=3
xcqn2 vdd 0 qn_end phase_cell_load cells=3

* Magnitude line of the nearest cell, with its wire and the cell's data input
xdi0 vdd 0 ti0 di0 data_delay
xwi0 di0 0 cparasitic c=20f
xcdi0 vdd 0 di0 phase_cell_load cells=1

.control
set num_threads=1
set xtrtol=7
save v(vdd) v(xcore.lo0) v(xcore.lo180) v(xcore.lo270) v(xcore.xsel.c2) v(xcore.ip_sel) v(ip) v(di0)
save v(sign_i) v(sign_q) v(ip_end) v(qp_end) v(in_end) v(qn_end)
save v(xcore.xsel.c1) v(xcore.xsel.c3) v(xcore.xsel.c4) v(xcore.lo90)
tran 5p 41n
echo phase: transient done
wrdata phase_waves.txt v(xcore.xsel.c2) v(di0) v(ip) v(ip_end)

* Lines at the farthest cell for the pulse widths after each sign change (benches/sign_widths.py)
wrdata phase_lines.txt v(vdd) v(sign_i) v(sign_q) v(ip_end) v(qp_end) v(in_end) v(qn_end)
wrdata phase_selects.txt v(xcore.lo0) v(xcore.lo90) v(xcore.xsel.c1) v(xcore.xsel.c2) v(xcore.xsel.c3) v(xcore.xsel.c4)

* Take thresholds from the corner's supply
meas tran supply find v(vdd) at=5n
let mid = supply/2
let high = 0.8*supply

* Divider start
let div_start = -1
let split = abs(v(xcore.lo0) - v(xcore.lo180))
meas tran div_start when split=$&high rise=1
if div_start < 0
  echo phase: the divider never started
  quit 1
end
let div_start_ns = div_start*1e9
echo div_start_ns = $&div_start_ns
if div_start_ns > 3
  echo phase: divider started later than 3 ns
  quit 1
end

* Sign lag at the first change, where I steps from 0 to -17 with Q at 0, as in the ssb bench
* The select change is carried to the cells by the phase path delay, taken edge by edge.
let t_select = -1
meas tran t_select when v(xcore.xsel.c2)=$&mid rise=1 td=5n
if t_select < 0
  echo phase: select line c2 never rose
  quit 1
end
let before = t_select - 1.5n
let after = t_select + 1n
let t_magnitude = -1
let t_phase = -1
let t_selected = -1
let t_line = -1
let t_lo = -1
meas tran t_magnitude when v(di0)=$&mid rise=1 td=$&before
meas tran t_phase when v(xcore.lo270)=$&mid rise=1 td=$&after
meas tran t_selected when v(xcore.ip_sel)=$&mid rise=1 td=$&t_phase
meas tran t_line when v(ip_end)=$&mid rise=1 td=$&t_selected
meas tran t_lo when v(ip)=$&mid rise=1 td=$&before
if t_magnitude < 0 or t_phase < 0 or t_selected < 0 or t_line < 0 or t_lo < 0
  echo phase: an edge of the magnitude or the LO path is missing
  quit 1
end
let magnitude_early = t_select - t_magnitude
if magnitude_early > 1.4n
  echo phase: the magnitude changed more than 1.4 ns before the select line
  quit 1
end
let sign_lag_ps = (t_select + t_line - t_phase - t_magnitude)*1e12
echo sign_lag_ps = $&sign_lag_ps

* Data phase against the middle of a pulse at the nearest cell
let quarter = 1/(4*2.45e9)
let offset = t_magnitude - t_lo
let data_phase_ps = (offset - quarter*floor(offset/quarter) - quarter/2)*1e12
echo data_phase_ps = $&data_phase_ps

* Path delays for the model
let select_to_magnitude_ps = (t_magnitude - t_select)*1e12
let lo_path_ps = (t_line - t_phase)*1e12
echo select_to_magnitude_ps = $&select_to_magnitude_ps
echo lo_path_ps = $&lo_path_ps
.endc
.end
