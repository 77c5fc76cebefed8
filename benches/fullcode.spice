fullcode: whole circuit at full code, I = Q = +63

.include txdac_bench.spice
.model logic_codes d_state(state_file="$ROOT/build/codes/fullcode.txt" clk_delay=10p reset_delay=10p)

.control
set num_threads=1
set xtrtol=7
save v(rf) v(vdd) i(vdd) v(xdut.xcore.lo0) v(xdut.xcore.lo180)
* A 10 ps cap is the only setting that CI can afford. It reads the image about 1.8 dB better than a
* converged run (doc/simulation_time.md).
tran 5p 72.3n 0 10p

* Take thresholds from the corner's supply
meas tran supply find v(vdd) at=5n
let high = 0.8*supply

* Divider start
let split = abs(v(xdut.xcore.lo0) - v(xdut.xcore.lo180))
meas tran div_start when split=$&high rise=1
let div_start_ns = div_start*1e9
print div_start_ns

* Supply power over the record, the IP's supply alone
let drawn = -v(vdd)*i(vdd)
meas tran power avg drawn from=20n to=72.2449n
let supply_mw = power*1e3
print supply_mw

* Record for the spectrum
echo "start_ns = 20.0" > fullcode_window.txt
wrdata fullcode_load.txt v(rf)
.endc
.end
