Quadrature clock core, edge times in every sign state

.include ../spice/clock_core.spice
.include ../spice/dac_array.spice
.include balun.spice
.include sg13g2_stdcell.spice

.param fclk=4.9g
* 0-100% ramp for 25 ps 10-90% edges
.param tramp=31.25p

* Supplies, ramped
Vdd vdd 0 PWL(0 0 100p {vdd})
Vdig vdig 0 PWL(0 0 100p {vdig})
Vss vss 0 0

* Clock through 50 ohm
Vclkp clkp_src 0 PULSE(0 {vdd} 150p {tramp} {tramp} {0.5/fclk-tramp} {1/fclk})
Vclkn clkn_src 0 PULSE({vdd} 0 150p {tramp} {tramp} {0.5/fclk-tramp} {1/fclk})
Rclkp clkp_src clk_p 50
Rclkn clkn_src clk_n 50

* Sign states 00 for 4 ns, so the divider has started, then 10, 01 and 11 for 3 ns each, through kit buffers
Vsign_i sign_i_src 0 PWL(0 0 4n 0 4.02n {vdig} 7n {vdig} 7.02n 0 10n 0 10.02n {vdig})
Vsign_q sign_q_src 0 PWL(0 0 7n 0 7.02n {vdig})
Xbuf_sign_i sign_i sign_i_src vdig vss sg13g2_buf_4
Xbuf_sign_q sign_q sign_q_src vdig vss sg13g2_buf_4

* Clock core and array on separate supplies, so the core's own power can be read
Vdd_core vdd_core 0 PWL(0 0 100p {vdd})
Xcore vdd_core vss clk_p clk_n sign_i sign_q ip qp in qn clock_core

* The array as the LO load, data held low
Xarr vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ip qp in qn outp outn vcm dac_array

* Balun into 50 ohm
Xbal outp outn vcm rf balun
Rload rf 0 50

* Every clock-core net, saved for the device voltage
.include quad_core_saves.spice

.control
set num_threads=1
save v(vdd) v(xarr.ip_end) v(xarr.qp_end) v(xarr.in_end) v(xarr.qn_end) v(xcore.lo0) v(xcore.lo180) vdd_core#branch

tran 1p 13n 0 5p
echo quad: transient done

let period = 2 / 4.9e9
let quarter = period / 4
let vsup = v(vdd)[length(v(vdd)) - 1]
let vhalf = vsup / 2
let vlow = 0.1 * vsup
let vhigh = 0.9 * vsup
let vstart = 0.8 * vsup

* Divider start
let lo_diff = abs(v(xcore.lo0) - v(xcore.lo180))
meas tran div_start when lo_diff=$&vstart cross=1
let div_start_ns = div_start * 1e9
echo div_start_ns = $&div_start_ns
if div_start_ns > 3
  echo quad: divider started later than 3 ns
  quit 1
end

* Supply power over the last state
meas tran supply_current avg vdd_core#branch from=11.0n to=12.632653n
let core_supply_mw = -supply_current * vsup * 1e3
echo core_supply_mw = $&core_supply_mw

* Ideal phase of each line in quarter periods, per sign state
compose phase_ip values 0 3 1 2
compose phase_qp values 3 0 2 1
compose phase_in values 2 1 3 0
compose phase_qn values 1 2 0 3

let quad_err_ps = 0
let duty_err_pct = 0
let iq_duty_diff_pct = 0
let edge_ps = 0
let state_index = 0

foreach state 00 10 01 11
  * Measure late in the state, because the edges still drift for a few LO periods after a sign change
  let window = 3.2e-9 + 3e-9 * state_index

  foreach line ip qp in qn
    let rise_{$line} = -1
    let fall_{$line} = -1
    let edge_rise_{$line} = -1
    let edge_fall_{$line} = -1
    meas tran rise_{$line} when v(xarr.{$line}_end)=$&vhalf rise=1 from=$&window
    let value = rise_{$line}
    if value < 0
      echo quad: no rising edge on {$line} in state $state
      quit 1
    end
    let fall_from = rise_{$line}
    meas tran fall_{$line} when v(xarr.{$line}_end)=$&vhalf fall=1 from=$&fall_from
    let value = fall_{$line}
    if value < 0
      echo quad: no falling edge on {$line} in state $state
      quit 1
    end

    * Edge times modulo the LO period
    let rise_mod_ps = (rise_{$line} - period * floor(rise_{$line} / period)) * 1e12
    let fall_mod_ps = (fall_{$line} - period * floor(fall_{$line} / period)) * 1e12
    echo {$line}_rise_s{$state}_ps = $&rise_mod_ps
    echo {$line}_fall_s{$state}_ps = $&fall_mod_ps

    * 10-90% edges around the measured crossings
    let edge_from = rise_{$line} - 60e-12
    meas tran edge_rise_{$line} trig v(xarr.{$line}_end) val=$&vlow rise=1 from=$&edge_from targ v(xarr.{$line}_end) val=$&vhigh rise=1 from=$&edge_from
    let edge_from = fall_{$line} - 60e-12
    meas tran edge_fall_{$line} trig v(xarr.{$line}_end) val=$&vhigh fall=1 from=$&edge_from targ v(xarr.{$line}_end) val=$&vlow fall=1 from=$&edge_from
    let edge_rise = edge_rise_{$line} * 1e12
    let edge_fall = edge_fall_{$line} * 1e12
    if edge_rise < 0
      echo quad: no full rising edge on {$line} in state $state
      quit 1
    end
    if edge_fall < 0
      echo quad: no full falling edge on {$line} in state $state
      quit 1
    end
    if edge_rise > edge_ps
      let edge_ps = edge_rise
    end
    if edge_fall > edge_ps
      let edge_ps = edge_fall
    end

    * Duty cycle
    let duty_{$line} = (fall_{$line} - rise_{$line}) / period
    let duty_error = abs(duty_{$line} - 0.5) * 100
    if duty_error > duty_err_pct
      let duty_err_pct = duty_error
    end

    * Phase error against ip, wrapped to half a period
    let line_phase = phase_{$line}[state_index] - phase_ip[state_index]
    let offset = rise_{$line} - rise_ip - line_phase * quarter
    let rise_error_{$line} = offset - period * floor(offset / period + 0.5)
    let offset = fall_{$line} - fall_ip - line_phase * quarter
    let fall_error_{$line} = offset - period * floor(offset / period + 0.5)
  end

  * Spacing of every I line against every Q line
  foreach iline ip in
    foreach qline qp qn
      let spacing_ps = abs(rise_error_{$qline} - rise_error_{$iline}) * 1e12
      if spacing_ps > quad_err_ps
        let quad_err_ps = spacing_ps
      end
      let spacing_ps = abs(fall_error_{$qline} - fall_error_{$iline}) * 1e12
      if spacing_ps > quad_err_ps
        let quad_err_ps = spacing_ps
      end
      let duty_diff = abs(duty_{$iline} - duty_{$qline}) * 100
      if duty_diff > iq_duty_diff_pct
        let iq_duty_diff_pct = duty_diff
      end
    end
  end
  let state_index = state_index + 1
end

echo quad_err_ps = $&quad_err_ps
echo duty_err_pct = $&duty_err_pct
echo iq_duty_diff_pct = $&iq_duty_diff_pct
echo edge_ps = $&edge_ps
.endc

* Largest voltage across the terminal pairs of every clock-core MOS, over the whole run
* The control block of this file runs after the one above.
.include quad_core_pairs.spice
.end
