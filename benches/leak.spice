leak: whole circuit at zero code, then at full scale I = +63, Q = 0

.include txdac_bench.spice
.model logic_codes d_state(state_file="$ROOT/build/codes/leak.txt" clk_delay=10p reset_delay=10p)

.control
set num_threads=1
set xtrtol=7
save v(rf) v(vdd) v(xdut.xcore.lo0) v(xdut.xcore.lo180)
tran 5p 127.3n

* Take thresholds from the corner's supply
meas tran supply find v(vdd) at=5n
let high = 0.8*supply

* Divider start
let split = abs(v(xdut.xcore.lo0) - v(xdut.xcore.lo180))
meas tran div_start when split=$&high rise=1
let div_start_ns = div_start*1e9
print div_start_ns

* Full scale reaches the lines near 65.3 ns, so the second record starts 10 ns later
echo "start_ns = 10.0" > leak_window.txt
echo "start2_ns = 75.0" >> leak_window.txt
wrdata leak_load.txt v(rf)
.endc
.end
