cell testbench
.include spice/dac_array.spice
.include benches/balun.spice

.param period=408.163p edge=30p start=0.6n

* Supply
Vdd vdd 0 pwl(0 0 0.5n {vdd})

* LO lines, sign state 00
Vip sip 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vqn sqn 0 pulse(0 {vdd} {start+period/4} {edge} {edge} {period/2-edge} {period})
Vin sin 0 pulse(0 {vdd} {start+period/2} {edge} {edge} {period/2-edge} {period})
Vqp sqp 0 pulse(0 {vdd} {start+3*period/4} {edge} {edge} {period/2-edge} {period})
Rip sip ip 50
Rqn sqn qn 50
Rin sin in 50
Rqp sqp qp 50

* Data: each cell type alone from a quiet start, then I only, Q only and full code
Vti0 sti0 0 pwl(0p 0 500p 0 4273p 0 4303p {vdd} 6722p {vdd} 6752p 0 7947p 0 7977p {vdd})
Rti0 sti0 ti0 50
Vti1 sti1 0 pwl(0p 0 500p 0 5498p 0 5528p {vdd} 6722p {vdd} 6752p 0 7947p 0 7977p {vdd})
Rti1 sti1 ti1 50
Vti2 sti2 0 pwl(0p 0 500p 0 5498p 0 5528p {vdd} 6722p {vdd} 6752p 0 7947p 0 7977p {vdd})
Rti2 sti2 ti2 50
Vti3 sti3 0 pwl(0p 0 500p 0 5498p 0 5528p {vdd} 6722p {vdd} 6752p 0 7947p 0 7977p {vdd})
Rti3 sti3 ti3 50
Vti4 sti4 0 pwl(0p 0 500p 0 5498p 0 5528p {vdd} 6722p {vdd} 6752p 0 7947p 0 7977p {vdd})
Rti4 sti4 ti4 50
Vti5 sti5 0 pwl(0p 0 500p 0 5498p 0 5528p {vdd} 6722p {vdd} 6752p 0 7947p 0 7977p {vdd})
Rti5 sti5 ti5 50
Vti6 sti6 0 pwl(0p 0 500p 0 5498p 0 5528p {vdd} 6722p {vdd} 6752p 0 7947p 0 7977p {vdd})
Rti6 sti6 ti6 50
Vtq0 stq0 0 pwl(0p 0 500p 0 4273p 0 4303p {vdd} 5498p {vdd} 5528p 0 6722p 0 6752p {vdd})
Rtq0 stq0 tq0 50
Vtq1 stq1 0 pwl(0p 0 500p 0 6722p 0 6752p {vdd})
Rtq1 stq1 tq1 50
Vtq2 stq2 0 pwl(0p 0 500p 0 6722p 0 6752p {vdd})
Rtq2 stq2 tq2 50
Vtq3 stq3 0 pwl(0p 0 500p 0 6722p 0 6752p {vdd})
Rtq3 stq3 tq3 50
Vtq4 stq4 0 pwl(0p 0 500p 0 6722p 0 6752p {vdd})
Rtq4 stq4 tq4 50
Vtq5 stq5 0 pwl(0p 0 500p 0 6722p 0 6752p {vdd})
Rtq5 stq5 tq5 50
Vtq6 stq6 0 pwl(0p 0 500p 0 6722p 0 6752p {vdd})
Rtq6 stq6 tq6 50
Vbi0 sbi0 0 pwl(0p 0 500p {vdd} 1824p {vdd} 1854p 0 5498p 0 5528p {vdd} 6722p {vdd} 6752p 0 7947p 0 7977p {vdd})
Rbi0 sbi0 bi0 50
Vbi1 sbi1 0 pwl(0p 0 500p 0 1824p 0 1854p {vdd} 3049p {vdd} 3079p 0 5498p 0 5528p {vdd} 6722p {vdd} 6752p 0 7947p 0 7977p {vdd})
Rbi1 sbi1 bi1 50
Vbi2 sbi2 0 pwl(0p 0 500p 0 3049p 0 3079p {vdd} 4273p {vdd} 4303p 0 5498p 0 5528p {vdd} 6722p {vdd} 6752p 0 7947p 0 7977p {vdd})
Rbi2 sbi2 bi2 50
Vbq0 sbq0 0 pwl(0p 0 500p {vdd} 1824p {vdd} 1854p 0 6722p 0 6752p {vdd})
Rbq0 sbq0 bq0 50
Vbq1 sbq1 0 pwl(0p 0 500p 0 1824p 0 1854p {vdd} 3049p {vdd} 3079p 0 6722p 0 6752p {vdd})
Rbq1 sbq1 bq1 50
Vbq2 sbq2 0 pwl(0p 0 500p 0 3049p 0 3079p {vdd} 4273p {vdd} 4303p 0 6722p 0 6752p {vdd})
Rbq2 sbq2 bq2 50

Xarr vdd 0 ti0 ti1 ti2 ti3 ti4 ti5 ti6 tq0 tq1 tq2 tq3 tq4 tq5 tq6 bi0 bi1 bi2 bq0 bq1 bq2
+ ip qp in qn outp outn vcm dac_array

* Balun and load
Xbal outp outn vcm rf balun
Rload rf 0 50

.control
set num_threads=1
save v(vdd) v(ip) v(qp) v(in) v(qn) v(outp) v(outn)
foreach c 0 1 2 3 4 5 6 7 8 9
  save v(xarr.x{$c}.gate_p) v(xarr.x{$c}.gate_n) v(xarr.x{$c}.bottom_p) v(xarr.x{$c}.bottom_n)
end
* Cap the step at 5 ps rather than 1 ps to keep the run near 3 CPU minutes.
tran 5p 9.17n

* Timing
let period = 408.163p
let start = 0.6n
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let pulse_err = 0
let iq_skew = 0

* Separate and merged pulses, delays from the LO edge at the array port
* Measure the first and last weight-8 cells and every binary cell.
foreach c 0 6 7 8 9
  let ti = start + 14*period + period/4 - 10p
  let tq = start + 17*period - 10p
  let tm = start + 19*period - 10p
  let wait = period/2
  let half = period/2
  foreach s 0 1
    * Preset every measure, because a failed one keeps its old value
    let wi = -1
    let wq = -1
    let wm = -1
    let di = -1
    let dq = -1
    if $s = 0
      set side = p
      let tiw = ti
      let tqw = tq
      let tmw = tm
      set loi = qn
      set loq = ip
    else
      set side = n
      let tiw = ti + half
      let tqw = tq + half
      let tmw = tm + half
      set loi = qp
      set loq = in
    end
    let tiwr = tiw + wait
    let tqwr = tqw + wait
    let tmwr = tmw + wait
    meas tran wi trig v(xarr.x{$c}.gate_{$side}) val=$&vh fall=1 td=$&tiw targ v(xarr.x{$c}.gate_{$side}) val=$&vh rise=1 td=$&tiwr
    meas tran wq trig v(xarr.x{$c}.gate_{$side}) val=$&vh fall=1 td=$&tqw targ v(xarr.x{$c}.gate_{$side}) val=$&vh rise=1 td=$&tqwr
    meas tran wm trig v(xarr.x{$c}.gate_{$side}) val=$&vh fall=1 td=$&tmw targ v(xarr.x{$c}.gate_{$side}) val=$&vh rise=1 td=$&tmwr
    meas tran di trig v($loi) val=$&vh rise=1 td=$&tiw targ v(xarr.x{$c}.gate_{$side}) val=$&vh fall=1 td=$&tiw
    meas tran dq trig v($loq) val=$&vh rise=1 td=$&tqw targ v(xarr.x{$c}.gate_{$side}) val=$&vh fall=1 td=$&tqw
    * Stop with no figure when a pulse or a delay was not found
    foreach found wi wq wm di dq
      let value = $found
      if value < 0
        echo "cell: no $found in cell $c side $side"
        quit 1
      end
    end
    * Keep vector names clear of eq, ne, gt, lt, ge and le, which the expression parser takes as operators.
    let error_i = abs(wi - period/4)
    let error_q = abs(wq - period/4)
    let error_m = abs(wm - period/2)
    let skew = abs(di - dq)
    echo "cell $c side $side: I $&wi Q $&wq merged $&wm, delay I $&di Q $&dq"
    if error_i > pulse_err
      let pulse_err = error_i
    end
    if error_q > pulse_err
      let pulse_err = error_q
    end
    if error_m > pulse_err
      let pulse_err = error_m
    end
    if skew > iq_skew
      let iq_skew = skew
    end
  end
end
let pulse_err_ps = pulse_err*1e12
let iq_skew_ps = iq_skew*1e12
print pulse_err_ps iq_skew_ps

* Cell delays at full code, LO edge to power inverter output
let tm = start + 19*period - 10p
let tmo = tm + period/2
let d8 = -1
let d4 = -1
let d2 = -1
let d1 = -1
meas tran d8 trig v(ip) val=$&vh rise=1 td=$&tm targ v(xarr.x0.bottom_p) val=$&vh rise=1 td=$&tmo
meas tran d4 trig v(ip) val=$&vh rise=1 td=$&tm targ v(xarr.x7.bottom_p) val=$&vh rise=1 td=$&tmo
meas tran d2 trig v(ip) val=$&vh rise=1 td=$&tm targ v(xarr.x8.bottom_p) val=$&vh rise=1 td=$&tmo
meas tran d1 trig v(ip) val=$&vh rise=1 td=$&tm targ v(xarr.x9.bottom_p) val=$&vh rise=1 td=$&tmo
foreach found d8 d4 d2 d1
  let value = $found
  if value < 0
    echo "cell: no cell delay $found"
    quit 1
  end
end
let cell_delay_w8_ps = d8*1e12
let cell_delay_w4_ps = d4*1e12
let cell_delay_w2_ps = d2*1e12
let cell_delay_w1_ps = d1*1e12
print cell_delay_w8_ps cell_delay_w4_ps cell_delay_w2_ps cell_delay_w1_ps

* Weights, fundamental of outp - outn with one cell type switching
let omega = 2*pi/period
let vdiff = v(outp) - v(outn)
let vcos = vdiff*cos(omega*time)
let vsin = vdiff*sin(omega*time)
foreach w 1 2 4 8
  if $w = 1
    let k = 2
  end
  if $w = 2
    let k = 5
  end
  if $w = 4
    let k = 8
  end
  if $w = 8
    let k = 11
  end
  let ta = start + k*period
  let tb = ta + period
  unlet ac as
  meas tran ac integ vcos from=$&ta to=$&tb
  meas tran as integ vsin from=$&ta to=$&tb
  let amp{$w} = 2*sqrt(ac^2 + as^2)/period
end
let weight_w8 = amp8/amp1
let weight_w4 = amp4/amp1
let weight_w2 = amp2/amp1
let weight_w1 = amp1/amp1
print weight_w8 weight_w4 weight_w2 weight_w1

* Largest voltage on the power stage and coupling capacitors
let vmax_cell_v = 0
foreach c 0 1 2 3 4 5 6 7 8 9
  foreach side p n
    let bottom = v(xarr.x{$c}.bottom_{$side})
    let gate = v(xarr.x{$c}.gate_{$side})
    let top = v(out{$side})
    let nmos_vds = vecmax(abs(bottom))
    let pmos_vds = vecmax(abs(v(vdd) - bottom))
    let gate_drain = vecmax(abs(gate - bottom))
    let capacitor = vecmax(abs(top - bottom))
    if nmos_vds > vmax_cell_v
      let vmax_cell_v = nmos_vds
    end
    if pmos_vds > vmax_cell_v
      let vmax_cell_v = pmos_vds
    end
    if gate_drain > vmax_cell_v
      let vmax_cell_v = gate_drain
    end
    if capacitor > vmax_cell_v
      let vmax_cell_v = capacitor
    end
  end
end
print vmax_cell_v
.endc
.end
