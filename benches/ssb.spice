ssb: whole circuit with logic, single-sideband tone at 3 dB back-off

.include txdac_bench.spice
.model logic_codes d_state(state_file="$ROOT/build/codes/ssb.txt" clk_delay=10p reset_delay=10p)

.control
set num_threads=1
set xtrtol=7
save v(rf) v(vdd) v(xdut.xcore.lo0) v(xdut.xcore.lo180) v(xdut.xcore.lo270) v(xdut.xcore.xsel.c2)
+ v(xdut.xcore.ip_sel) v(xdut.ip) v(xdut.xarray.ip_end) v(xdut.xarray.di0)
* A 10 ps cap is the only setting that CI can afford. It reads the image about 1.8 dB better than a
* converged run (doc/simulation_time.md).
tran 5p 72.3n 0 10p

* Take thresholds from the corner's supply
meas tran supply find v(vdd) at=5n
let mid = supply/2
let high = 0.8*supply

* Divider start
let split = abs(v(xdut.xcore.lo0) - v(xdut.xcore.lo180))
meas tran div_start when split=$&high rise=1
let div_start_ns = div_start*1e9
print div_start_ns

* Record for the spectrum
echo "start_ns = 20.0" > ssb_window.txt
wrdata ssb_load.txt v(rf)

* Sign lag where I steps from 0 to -17, so that sign_i and ti0 rise together
* The select change is carried to the cells by the phase path delay, taken edge by edge.
meas tran t_select when v(xdut.xcore.xsel.c2)=$&mid rise=1 td=20n
let before = t_select - 1.5n
let after = t_select + 1n
meas tran t_magnitude when v(xdut.xarray.di0)=$&mid rise=1 td=$&before
meas tran t_phase when v(xdut.xcore.lo270)=$&mid rise=1 td=$&after
meas tran t_selected when v(xdut.xcore.ip_sel)=$&mid rise=1 td=$&t_phase
meas tran t_line when v(xdut.xarray.ip_end)=$&mid rise=1 td=$&t_selected
let sign_lag_ps = (t_select + t_line - t_phase - t_magnitude)*1e12
print sign_lag_ps

* Data phase against the middle of a pulse at the nearest cell
meas tran t_lo when v(xdut.ip)=$&mid rise=1 td=$&before
let quarter = 1/(4*2.45e9)
let offset = t_magnitude - t_lo
let data_phase_ps = (offset - quarter*floor(offset/quarter) - quarter/2)*1e12
print data_phase_ps
.endc
.end
