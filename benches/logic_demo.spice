Baseband logic demonstration

.param vdig=1.2
.param period={1/306.25e6}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include logic.spice
.model logic_codes d_state(state_file="$ROOT/build/codes/ssb.txt" clk_delay=10p reset_delay=10p)

* Ramp the buffer supply
vdig vdig 0 pwl(0 0 100p 0 1.1n {vdig})

* Baseband clock through 50 ohm, first rising edge half a period in
vbbclk bbclk_source 0 pulse(0 {vdig} {period/2} 31.25p 31.25p {period/2-31.25p} {period})
rbbclk bbclk_source bbclk 50

* Load each line as a data_delay input with its wire
xload_sign_i sign_i 0 cparasitic c=20f
xload_sign_q sign_q 0 cparasitic c=20f
xload_ti0 ti0 0 cparasitic c=20f
xload_ti1 ti1 0 cparasitic c=20f
xload_ti2 ti2 0 cparasitic c=20f
xload_ti3 ti3 0 cparasitic c=20f
xload_ti4 ti4 0 cparasitic c=20f
xload_ti5 ti5 0 cparasitic c=20f
xload_ti6 ti6 0 cparasitic c=20f
xload_tq0 tq0 0 cparasitic c=20f
xload_tq1 tq1 0 cparasitic c=20f
xload_tq2 tq2 0 cparasitic c=20f
xload_tq3 tq3 0 cparasitic c=20f
xload_tq4 tq4 0 cparasitic c=20f
xload_tq5 tq5 0 cparasitic c=20f
xload_tq6 tq6 0 cparasitic c=20f
xload_bi0 bi0 0 cparasitic c=20f
xload_bi1 bi1 0 cparasitic c=20f
xload_bi2 bi2 0 cparasitic c=20f
xload_bq0 bq0 0 cparasitic c=20f
xload_bq1 bq1 0 cparasitic c=20f
xload_bq2 bq2 0 cparasitic c=20f

.control
set num_threads=1
save vdig sign_i sign_q ti0 ti1 ti2 ti3 ti4 ti5 ti6 tq0 tq1 tq2 tq3 tq4 tq5 tq6 bi0 bi1 bi2 bq0 bq1 bq2

* Run on a step of period/32, so that linearize puts a point on every sample time
tran 102.0408163p 75n
linearize

* Expected codes, one a cycle from the fourth rising edge on
compose wave_i values 45 41 32 17 0 (-17) (-32) (-41) (-45) (-41) (-32) (-17) 0 17 32 41
compose wave_q values 0 17 32 41 45 41 32 17 0 (-17) (-32) (-41) (-45) (-41) (-32) (-17)

* Check every line a quarter period before and after each falling edge
let logic_errors = 0
let logic_checks = 0
let cycle = 1
while cycle le 22
  let code_i = 0
  let code_q = 0
  if cycle ge 4
    let row = cycle - 4 - 16*floor((cycle - 4)/16)
    let code_i = wave_i[row]
    let code_q = wave_q[row]
  end
  let magnitude_i = abs(code_i)
  let magnitude_q = abs(code_q)
  let upper_i = floor(magnitude_i/8)
  let upper_q = floor(magnitude_q/8)
  foreach offset (-8) 8
    let index = 32*cycle + $offset
    let supply = v(vdig)[index]
    let logic_errors = logic_errors + (abs(v(sign_i)[index] - supply*(code_i lt 0)) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(sign_q)[index] - supply*(code_q lt 0)) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(ti0)[index] - supply*(upper_i gt 0)) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(ti1)[index] - supply*(upper_i gt 1)) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(ti2)[index] - supply*(upper_i gt 2)) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(ti3)[index] - supply*(upper_i gt 3)) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(ti4)[index] - supply*(upper_i gt 4)) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(ti5)[index] - supply*(upper_i gt 5)) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(ti6)[index] - supply*(upper_i gt 6)) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(tq0)[index] - supply*(upper_q gt 0)) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(tq1)[index] - supply*(upper_q gt 1)) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(tq2)[index] - supply*(upper_q gt 2)) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(tq3)[index] - supply*(upper_q gt 3)) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(tq4)[index] - supply*(upper_q gt 4)) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(tq5)[index] - supply*(upper_q gt 5)) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(tq6)[index] - supply*(upper_q gt 6)) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(bi0)[index] - supply*(floor(magnitude_i/1) - 2*floor(magnitude_i/2))) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(bi1)[index] - supply*(floor(magnitude_i/2) - 2*floor(magnitude_i/4))) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(bi2)[index] - supply*(floor(magnitude_i/4) - 2*floor(magnitude_i/8))) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(bq0)[index] - supply*(floor(magnitude_q/1) - 2*floor(magnitude_q/2))) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(bq1)[index] - supply*(floor(magnitude_q/2) - 2*floor(magnitude_q/4))) gt 0.2*supply)
    let logic_errors = logic_errors + (abs(v(bq2)[index] - supply*(floor(magnitude_q/4) - 2*floor(magnitude_q/8))) gt 0.2*supply)
    let logic_checks = logic_checks + 22
  end
  let cycle = cycle + 1
end
print logic_checks logic_errors
.endc
.end
