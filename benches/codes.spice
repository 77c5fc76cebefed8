codes: the 16 codes of the ssb record held on the whole array with the balun

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/clock_core.spice
.include ../spice/dac_array.spice
.include balun.spice
.include logic.spice
.model logic_codes d_state(state_file="$ROOT/build/codes/ssb.txt" clk_delay=10p reset_delay=10p)

.param period={1/2.45e9}
.param hold={5*period}
.param lo_start=0.2n
* LO edges at the line buffer inputs, about those of the selector outputs
.param ramp=40p

* Supplies, with the top-plate bias started at its settled value
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdig}
Vdd_lines vdd_lines 0 {vdd}
.ic v(vcm)={0.45*vdd}

* Baseband clock, one code every five LO periods
* Written as a PWL with a point at mid-swing on each edge, because the logic samples the clock only at
* time points.
vbbclk bbclk_source 0 pwl(0 0 {ramp/2} {vdig/2} {ramp} {vdig} {hold/2} {vdig}
+ {hold/2+ramp/2} {vdig/2} {hold/2+ramp} 0 {hold} 0) r=0 td=0.1n
rbbclk bbclk_source bbclk 50

* LO phases
Vlo0 lo0 0 pulse(0 {vdd} {lo_start} {ramp} {ramp} {period/2-ramp} {period})
Vlo90 lo90 0 pulse(0 {vdd} {lo_start+period/4} {ramp} {ramp} {period/2-ramp} {period})
Vlo180 lo180 0 pulse(0 {vdd} {lo_start+period/2} {ramp} {ramp} {period/2-ramp} {period})
Vlo270 lo270 0 pulse(0 {vdd} {lo_start+3*period/4} {ramp} {ramp} {period/2-ramp} {period})

* Phases by sign, as the selector maps them
* The bench switches a line when the logic's sign line crosses mid-swing. The phasor windows
* start three LO periods later, so the switching instant does not enter the figures.
Bsi si 0 v = v(sign_i) > {vdig/2} ? 1 : 0
Bsq sq 0 v = v(sign_q) > {vdig/2} ? 1 : 0
Bip ip_source 0 v = (1-v(si))*(1-v(sq))*v(lo0) + v(si)*(1-v(sq))*v(lo270) + (1-v(si))*v(sq)*v(lo90) + v(si)*v(sq)*v(lo180)
Bqp qp_source 0 v = (1-v(si))*(1-v(sq))*v(lo270) + v(si)*(1-v(sq))*v(lo0) + (1-v(si))*v(sq)*v(lo180) + v(si)*v(sq)*v(lo90)
Bin in_source 0 v = (1-v(si))*(1-v(sq))*v(lo180) + v(si)*(1-v(sq))*v(lo90) + (1-v(si))*v(sq)*v(lo270) + v(si)*v(sq)*v(lo0)
Bqn qn_source 0 v = (1-v(si))*(1-v(sq))*v(lo90) + v(si)*(1-v(sq))*v(lo180) + (1-v(si))*v(sq)*v(lo0) + v(si)*v(sq)*v(lo270)
Rip ip_source ip_in 50
Rqp qp_source qp_in 50
Rin in_source in_in 50
Rqn qn_source qn_in 50

* LO buffers on their own supply, driving the array's lines
Xlines vdd_lines 0 ip_in qp_in in_in qn_in ip qp in qn lo_buffer

* Array and balun into 50 ohm
Xarray vdd 0 ti0 ti1 ti2 ti3 ti4 ti5 ti6 tq0 tq1 tq2 tq3 tq4 tq5 tq6 bi0 bi1 bi2 bq0 bq1 bq2
+ ip qp in qn outp outn vcm dac_array
Xbalun outp outn vcm rf balun
Rload rf 0 50

.control
set num_threads=1
set xtrtol=7
save v(rf) v(xarray.dbi0) v(vdd)
tran 5p 44.5n 0 10p

* Take thresholds from the corner's supply
meas tran supply find v(vdd) at=1n
let mid = supply/2

* First code at the cells
* Magnitude bit 0 of I rises with the first code (45) after the reset rows, and with none before.
meas tran first_code when v(xarray.dbi0)=$&mid rise=1
let first_code_ns = first_code*1e9
print first_code_ns
let hold_ns = 5e9/2.45e9
let last_ns = first_code_ns + 17*hold_ns
if last_ns > 44.5
  echo "codes: the first code's second hold ends after the run, at $&last_ns ns"
  quit 1
end

* Record for the phasors
echo "start_ns = $&first_code_ns" > codes_window.txt
echo "hold_ns = $&hold_ns" >> codes_window.txt
wrdata codes_load.txt v(rf)
.endc
.end
