leak: whole circuit at zero code, then at full scale I = +63, Q = 0

.include txdac_bench.spice
.model logic_codes d_state(state_file="$ROOT/build/codes/leak.txt" clk_delay=10p reset_delay=10p)

* Start the top-plate bias at its settled value
* Its own settling (about 20 ns time constant) is no figure of this bench, and without the initial
* condition the zero-code record would need three more time constants in front of it.
.ic v(vcm)={0.45*vdd}

.control
set num_threads=1
set xtrtol=7
save v(rf) v(vdd) i(vdd) v(vcm) v(ti0) v(xdut.xcore.lo0) v(xdut.xcore.lo180)
* Cap the step at 10 ps, which costs about 0.7 of the time of a 5 ps cap on this circuit
tran 5p 126.1n 0 10p

* Take thresholds from the corner's supply
meas tran supply find v(vdd) at=5n
let high = 0.8*supply
let half = 0.5*supply

* Divider start
let div_start = -1
let split = abs(v(xdut.xcore.lo0) - v(xdut.xcore.lo180))
meas tran div_start when split=$&high rise=1
if div_start < 0
  echo "leak: the divider did not start"
  quit 1
end
let div_start_ns = div_start*1e9
print div_start_ns

* Records, 128 LO periods each
* Zero code from 10 ns. Full scale reaches the thermometer lines near 63.3 ns, just after the first
* record ends, and the second record must start at least 10 ns later, which the deck checks below.
let record = 128/2.45e9
let start = 10n
let start2 = 73.8n
let stop2 = start2 + record
let switch = -1
meas tran switch when v(ti0)=$&half rise=1
if switch < 0
  echo "leak: full scale never reached the thermometer lines"
  quit 1
end
if switch < start + record
  echo "leak: full scale reached the lines inside the zero-code record"
  quit 1
end
if start2 < switch + 10n
  echo "leak: the full-scale record starts less than 10 ns after the switch"
  quit 1
end
let switch_ns = switch*1e9
print switch_ns

* Supply power over the full-scale record, the IP's supply alone
let power = -1
let drawn = -v(vdd)*i(vdd)
meas tran power avg drawn from=$&start2 to=$&stop2
if power <= 0
  echo "leak: no supply power over the full-scale record"
  quit 1
end
let supply_fs_mw = power*1e3
print supply_fs_mw

* Top-plate bias step and ripple
* The settled value is the mean over the last LO period before full scale reaches the lines.
let settled = -1
let before = switch - 1/2.45e9
meas tran settled avg v(vcm) from=$&before to=$&switch
let after = switch + 20n
let excursion = abs(v(vcm) - settled)
let step = -1
meas tran step max excursion from=$&switch to=$&after
let highest = -1
let lowest = -1
meas tran highest max v(vcm) from=$&start2 to=$&stop2
meas tran lowest min v(vcm) from=$&start2 to=$&stop2
if settled <= 0 | step < 0 | highest <= 0 | lowest <= 0
  echo "leak: a top-plate bias measure failed"
  quit 1
end
let vcm_settled_v = settled
let vcm_step_mv = step*1e3
let vcm_ripple_mv = (highest - lowest)/2*1e3
print vcm_settled_v vcm_step_mv vcm_ripple_mv

* Write the load voltage for the spectrum
echo "start_ns = 10.0" > leak_window.txt
echo "start2_ns = 73.8" >> leak_window.txt
wrdata leak_load.txt v(rf)
.endc
.end
