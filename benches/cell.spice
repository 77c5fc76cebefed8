cell testbench
.include spice/dac_array.spice
.include benches/balun.spice

* Timing
* LO edges follow the clock core at the corner, picked from the supply: 10-90% edges of 33.2 ps at
* 1.2 V, 47.9 ps at 1.08 V and 24.1 ps at 1.32 V, from the quad bench at each corner.
.param period=408.163p
.param edge={vdd < 1.14 ? 47.9p : (vdd > 1.26 ? 24.1p : 33.2p)}
.param ramp={edge/0.8}
.param lo_start=0.3n
.param data_edge=30p

* Data segments
* Each data word is sent one LO period before its segment starts, so that it reaches the cells
* through data_delay near the segment boundary. Four weight segments of four periods are
* followed by twelve segments of 3.6 periods: I only, Q only and both, in sign states
* 00, 10, 11 and 01.
.param lead={period}
.param weight_start=1.2n
.param weight_length={4*period}
.param state_start={weight_start+4*weight_length}
.param state_length={3.6*period}
.param w0={weight_start-lead}
.param w1={w0+weight_length}
.param w2={w0+2*weight_length}
.param w3={w0+3*weight_length}
.param e0={state_start-lead}
.param e1={e0+state_length}
.param e2={e0+2*state_length}
.param e3={e0+3*state_length}
.param e4={e0+4*state_length}
.param e5={e0+5*state_length}
.param e6={e0+6*state_length}
.param e7={e0+7*state_length}
.param e8={e0+8*state_length}
.param e9={e0+9*state_length}
.param e10={e0+10*state_length}
.param e11={e0+11*state_length}

* Sign changes
* Each change is placed about where the data of the new state reach the cells, 280, 370 and
* 520 ps after the data edge at fast, typical and slow (data_delay measures 249, 369 and 589 ps),
* at the nearest middle of an LO quarter in which the swapped phases are equal, as the phase
* selector would make it, so the bench lines switch without a glitch.
.param data_guess={vdd < 1.14 ? 520p : (vdd > 1.26 ? 280p : 370p)}
.param change_10={lo_start+period/8+floor((e3+data_guess-lo_start-period/8)/(period/2)+0.5)*period/2}
.param change_11={lo_start+3*period/8+floor((e6+data_guess-lo_start-3*period/8)/(period/2)+0.5)*period/2}
.param change_01={lo_start+period/8+floor((e9+data_guess-lo_start-period/8)/(period/2)+0.5)*period/2}

* Supply, with the top-plate bias started at its settled value
Vdd vdd 0 {vdd}
.ic v(vcm)={0.45*vdd}

* LO phases
Vlo0 lo0 0 pulse(0 {vdd} {lo_start-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
Vlo90 lo90 0 pulse(0 {vdd} {lo_start+period/4-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
Vlo180 lo180 0 pulse(0 {vdd} {lo_start+period/2-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
Vlo270 lo270 0 pulse(0 {vdd} {lo_start+3*period/4-ramp/2} {ramp} {ramp} {period/2-ramp} {period})

* Sign state selects, 00, 10, 11 and 01 in turn
Vs00 s00 0 pwl(0 1 {change_10} 1 {change_10+1p} 0)
Vs10 s10 0 pwl(0 0 {change_10} 0 {change_10+1p} 1 {change_11} 1 {change_11+1p} 0)
Vs11 s11 0 pwl(0 0 {change_11} 0 {change_11+1p} 1 {change_01} 1 {change_01+1p} 0)
Vs01 s01 0 pwl(0 0 {change_01} 0 {change_01+1p} 1)

* LO lines through 50 ohm, phases as the sign map gives them
Bip sip 0 v = v(s00)*v(lo0) + v(s10)*v(lo270) + v(s11)*v(lo180) + v(s01)*v(lo90)
Bqp sqp 0 v = v(s00)*v(lo270) + v(s10)*v(lo0) + v(s11)*v(lo90) + v(s01)*v(lo180)
Bin sin 0 v = v(s00)*v(lo180) + v(s10)*v(lo90) + v(s11)*v(lo0) + v(s01)*v(lo270)
Bqn sqn 0 v = v(s00)*v(lo90) + v(s10)*v(lo180) + v(s11)*v(lo270) + v(s01)*v(lo0)
Rip sip ip 50
Rqp sqp qp 50
Rin sin in 50
Rqn sqn qn 50

* Data sources through 50 ohm
.subckt data_i line
Vsource source 0 pwl(0 0 {e0} 0 {e0+data_edge} {vdd} {e1} {vdd} {e1+data_edge} 0 {e2} 0 {e2+data_edge} {vdd}
+ {e4} {vdd} {e4+data_edge} 0 {e5} 0 {e5+data_edge} {vdd} {e7} {vdd} {e7+data_edge} 0 {e8} 0 {e8+data_edge} {vdd}
+ {e10} {vdd} {e10+data_edge} 0 {e11} 0 {e11+data_edge} {vdd})
Rsource source line 50
.ends data_i
.subckt data_q line
Vsource source 0 pwl(0 0 {e1} 0 {e1+data_edge} {vdd} {e3} {vdd} {e3+data_edge} 0 {e4} 0 {e4+data_edge} {vdd}
+ {e6} {vdd} {e6+data_edge} 0 {e7} 0 {e7+data_edge} {vdd} {e9} {vdd} {e9+data_edge} 0 {e10} 0 {e10+data_edge} {vdd})
Rsource source line 50
.ends data_q
.subckt data_weight line on=0 off=0
Vsource source 0 pwl(0 0 {on} 0 {on+data_edge} {vdd} {off} {vdd} {off+data_edge} 0 {e0} 0 {e0+data_edge} {vdd}
+ {e1} {vdd} {e1+data_edge} 0 {e2} 0 {e2+data_edge} {vdd}
+ {e4} {vdd} {e4+data_edge} 0 {e5} 0 {e5+data_edge} {vdd} {e7} {vdd} {e7+data_edge} 0 {e8} 0 {e8+data_edge} {vdd}
+ {e10} {vdd} {e10+data_edge} 0 {e11} 0 {e11+data_edge} {vdd})
Rsource source line 50
.ends data_weight

* Weight-8 cell X0 stays on from its weight segment into the first I segment.
Vti0 sti0 0 pwl(0 0 {w3} 0 {w3+data_edge} {vdd} {e1} {vdd} {e1+data_edge} 0 {e2} 0 {e2+data_edge} {vdd}
+ {e4} {vdd} {e4+data_edge} 0 {e5} 0 {e5+data_edge} {vdd} {e7} {vdd} {e7+data_edge} 0 {e8} 0 {e8+data_edge} {vdd}
+ {e10} {vdd} {e10+data_edge} 0 {e11} 0 {e11+data_edge} {vdd})
Rti0 sti0 ti0 50
Xti1 ti1 data_i
Xti2 ti2 data_i
Xti3 ti3 data_i
Xti4 ti4 data_i
Xti5 ti5 data_i
Xti6 ti6 data_i
Xbi0 bi0 data_weight on={w0} off={w1}
Xbi1 bi1 data_weight on={w1} off={w2}
Xbi2 bi2 data_weight on={w2} off={w3}
Xtq0 tq0 data_q
Xtq1 tq1 data_q
Xtq2 tq2 data_q
Xtq3 tq3 data_q
Xtq4 tq4 data_q
Xtq5 tq5 data_q
Xtq6 tq6 data_q
Xbq0 bq0 data_q
Xbq1 bq1 data_q
Xbq2 bq2 data_q

Xarr vdd 0 ti0 ti1 ti2 ti3 ti4 ti5 ti6 tq0 tq1 tq2 tq3 tq4 tq5 tq6 bi0 bi1 bi2 bq0 bq1 bq2
+ ip qp in qn outp outn vcm dac_array

* Balun and load
Xbal outp outn vcm rf balun
Rload rf 0 50

.control
set num_threads=1

* Save the nodes that the figures read
save v(vdd) v(ip) v(qp) v(in) v(qn) v(outp) v(outn) v(vcm) v(bi0) v(xarr.dbi0) vdd#branch
save v(xarr.ip_mid) v(xarr.qp_mid) v(xarr.in_mid) v(xarr.qn_mid) v(xarr.ip_end) v(xarr.qp_end) v(xarr.in_end) v(xarr.qn_end)
foreach line di0 di1 di2 di3 di4 di5 di6 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dbi0 dbi1 dbi2 dbq0 dbq1 dbq2
  save v(xarr.{$line})
end
foreach port ti0 ti1 ti2 ti3 ti4 ti5 ti6 tq0 tq1 tq2 tq3 tq4 tq5 tq6 bi0 bi1 bi2 bq0 bq1 bq2
  save v({$port})
end
foreach delay di0 di1 di2 di3 di4 di5 di6 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dbi2 dbi1 dbi0 dbq2 dbq1 dbq0
  foreach node decoded decode_s select picked merge_s1 merge_s2 merge_s3 merged buffer1 buffer2 buffer3 line
    save v(xarr.x{$delay}.{$node})
  end
end
foreach c 0 1 2 3 4 5 6 7 8 9
  foreach node i_p_n q_p_n i_n_n q_n_n drive_p drive_n p1 p2 p3 p4 gate_p n1 n2 n3 n4 gate_n bottom_p bottom_n
    save v(xarr.x{$c}.{$node})
  end
  foreach gate xip xqp xin xqn
    foreach node s1a s1b s2a s2b s3a s3b
      save v(xarr.x{$c}.{$gate}.{$node})
    end
  end
  save v(xarr.x{$c}.xsp.s1) v(xarr.x{$c}.xsp.s2) v(xarr.x{$c}.xsn.s1) v(xarr.x{$c}.xsn.s2)
end

* Run to two periods past the last segment
let stop_time = 1.2e-9 + 60.2 * 408.163e-12
tran 2p $&stop_time 0 5p
echo cell: transient done

let period = 408.163e-12
let vsup = v(vdd)[length(v(vdd)) - 1]
let vh = 0.5 * vsup

* Data delay, rising and falling, bench source to the cell
let w0 = 1.2e-9 - period
let delay_rise = -1
let delay_fall = -1
let source_rise = w0 + 15e-12
let source_fall = w0 + 4 * period + 15e-12
meas tran arrive_rise when v(xarr.dbi0)=$&vh rise=1 from=$&w0
meas tran arrive_fall when v(xarr.dbi0)=$&vh fall=1 from=$&source_fall
let delay_rise = arrive_rise - source_rise
let delay_fall = arrive_fall - source_fall
if delay_rise < 0
  echo cell: data never reached the weight-1 cell
  quit 1
end
if delay_fall < 0
  echo cell: data never left the weight-1 cell
  quit 1
end
let data_delay = delay_rise
if delay_fall > data_delay
  let data_delay = delay_fall
end
let data_delay_ps = data_delay * 1e12
echo data_delay_ps = $&data_delay_ps

* Weights from the fundamental of outp - outn in the fourth period after the data arrive
let omega = 2 * pi / period
let vdiff = v(outp) - v(outn)
let vcos = vdiff * cos(omega * time)
let vsin = vdiff * sin(omega * time)
let segment = 0
foreach w 1 2 4 8
  let t_from = w0 + segment * 4 * period + 15e-12 + data_delay + 3 * period
  let t_to = t_from + period
  let fourier_cos = 0
  let fourier_sin = 0
  meas tran fourier_cos integ vcos from=$&t_from to=$&t_to
  meas tran fourier_sin integ vsin from=$&t_from to=$&t_to
  let amplitude_{$w} = 2 * sqrt(fourier_cos^2 + fourier_sin^2) / period
  let segment = segment + 1
end
let lsb = (amplitude_1 + amplitude_2 + amplitude_4 + amplitude_8) / 15
if lsb <= 0
  echo cell: no output in the weight segments
  quit 1
end
let weight_w8 = amplitude_8 / lsb
let weight_w4 = amplitude_4 / lsb
let weight_w2 = amplitude_2 / lsb
let weight_w1 = amplitude_1 / lsb
echo weight_w8 = $&weight_w8
echo weight_w4 = $&weight_w4
echo weight_w2 = $&weight_w2
echo weight_w1 = $&weight_w1

* Array supply power, every cell on I alone and on both, state 00
let e0 = 1.2e-9 + 16 * period - period
foreach k 0 2
  let t_from = e0 + $k * 3.6 * period + 15e-12 + data_delay + 2 * period
  let t_to = t_from + period
  let supply_current = 0
  meas tran supply_current avg vdd#branch from=$&t_from to=$&t_to
  let supply_{$k} = -supply_current * vsup * 1e3
end
let array_i_mw = supply_0
let array_both_mw = supply_2
echo array_i_mw = $&array_i_mw
echo array_both_mw = $&array_both_mw

* Pulses at the power inverter outputs, both edges, every cell, side and sign state
* Segment k of state s opens its window two LO periods after its data reach the cells. In states
* 00 and 11 an I pulse starts on its select line and ends on its carrier, in 10 and 01 the other
* way round. Delays run from the LO line at the array port to the bottom plate, each taken
* between 100 ps and 100 ps plus a period.
let data_guess = 370e-12
if vsup < 1.14
  let data_guess = 520e-12
end
if vsup > 1.26
  let data_guess = 280e-12
end
let change_0 = 0
let change_1 = 0.3e-9 + period / 8 + floor((e0 + 3 * 3.6 * period + data_guess - 0.3e-9 - period / 8) / (period / 2) + 0.5) * period / 2
let change_2 = 0.3e-9 + 3 * period / 8 + floor((e0 + 6 * 3.6 * period + data_guess - 0.3e-9 - 3 * period / 8) / (period / 2) + 0.5) * period / 2
let change_3 = 0.3e-9 + period / 8 + floor((e0 + 9 * 3.6 * period + data_guess - 0.3e-9 - period / 8) / (period / 2) + 0.5) * period / 2
let pulse_err = 0
let d_err = 0
let centre_err = 0
let iq_skew = 0
let delay_spread = 0
foreach state 0 1 2 3
  foreach s 0 1
    if $s = 0
      set side = p
      set carrier = ip
      set sel_i = qn
      set sel_q = qp
    else
      set side = n
      set carrier = in
      set sel_i = qp
      set sel_q = qn
    end
    foreach k 0 1 2
      let start_high_{$k} = 0
      let start_low_{$k} = 1
      let finish_high_{$k} = 0
      let finish_low_{$k} = 1
    end
    foreach c 0 1 2 3 4 5 6 7 8 9
      foreach k 0 1 2
        let open = e0 + (3 * $state + $k) * 3.6 * period + 15e-12 + data_delay + 2 * period
        let settled = change_{$state} + 2 * period
        if $k = 0
          if open < settled
            let open = settled
          end
        end
        if $k = 2
          set line_start = $carrier
          set line_end = $carrier
        else
          let order = $state + $k
          if order = 0
            set line_start = $sel_i
            set line_end = $carrier
          end
          if order = 1
            if $k = 0
              set line_start = $carrier
              set line_end = $sel_i
            else
              set line_start = $carrier
              set line_end = $sel_q
            end
          end
          if order = 2
            if $k = 0
              set line_start = $sel_i
              set line_end = $carrier
            else
              set line_start = $sel_q
              set line_end = $carrier
            end
          end
          if order = 3
            if $k = 0
              set line_start = $carrier
              set line_end = $sel_i
            else
              set line_start = $carrier
              set line_end = $sel_q
            end
          end
          if order = 4
            set line_start = $sel_q
            set line_end = $carrier
          end
        end

        * Preset every measure, because a failed one keeps its old value
        let t_rise = -1
        let t_fall = -1
        let lo_rise = -1
        let lo_fall = -1
        meas tran t_rise when v(xarr.x{$c}.bottom_{$side})=$&vh rise=1 from=$&open

        * A live pulse starts within one period of the window's opening, so a later start belongs to
        * another segment and this one had none
        let latest = open + period
        if t_rise < 0
          echo "cell: no pulse in cell $c side $side state $state segment $k"
          quit 1
        end
        if t_rise > latest
          echo "cell: no pulse within its segment in cell $c side $side state $state segment $k"
          quit 1
        end
        meas tran t_fall when v(xarr.x{$c}.bottom_{$side})=$&vh fall=1 from=$&t_rise
        if t_fall < 0
          echo "cell: pulse without an end in cell $c side $side state $state segment $k"
          quit 1
        end

        let search = t_rise - 100e-12 - period
        meas tran lo_rise when v($line_start)=$&vh rise=1 from=$&search
        let search = t_fall - 100e-12 - period
        meas tran lo_fall when v($line_end)=$&vh fall=1 from=$&search
        if lo_rise < 0
          echo "cell: no LO edge on $line_start before cell $c side $side"
          quit 1
        end
        if lo_fall < 0
          echo "cell: no LO edge on $line_end before cell $c side $side"
          quit 1
        end
        let width_{$k} = t_fall - t_rise
        let pulse_mid = (t_rise + t_fall) / 2
        let centre_{$k} = pulse_mid - period * floor(pulse_mid / period)
        let start_{$c}_{$k} = t_rise - lo_rise
        let finish_{$c}_{$k} = t_fall - lo_fall
        let value = start_{$c}_{$k}
        let bound = start_high_{$k}
        if value > bound
          let start_high_{$k} = value
        end
        let bound = start_low_{$k}
        if value < bound
          let start_low_{$k} = value
        end
        let value = finish_{$c}_{$k}
        let bound = finish_high_{$k}
        if value > bound
          let finish_high_{$k} = value
        end
        let bound = finish_low_{$k}
        if value < bound
          let finish_low_{$k} = value
        end
      end

      * Widths, D, merged centre and I against Q
      let error_single_i = abs(width_0 - period / 4)
      let error_single_q = abs(width_1 - period / 4)
      let error_merged = abs(width_2 - period / 2)
      let sum_error = abs(width_2 - width_0 - width_1)
      let centre_q = centre_1 + period * floor((centre_0 - centre_1) / period + 0.5)
      let offset = centre_2 - (centre_0 + centre_q) / 2
      let offset = abs(offset - period * floor(offset / period + 0.5))
      let skew_start = abs(start_{$c}_0 - start_{$c}_1)
      let skew_finish = abs(finish_{$c}_0 - finish_{$c}_1)
      let width_i_ps = width_0 * 1e12
      let width_q_ps = width_1 * 1e12
      let width_m_ps = width_2 * 1e12
      let start_i_ps = start_{$c}_0 * 1e12
      let start_q_ps = start_{$c}_1 * 1e12
      let finish_i_ps = finish_{$c}_0 * 1e12
      let finish_q_ps = finish_{$c}_1 * 1e12
      echo "cell $c side $side state $state: I $&width_i_ps Q $&width_q_ps merged $&width_m_ps ps, delays I $&start_i_ps/$&finish_i_ps Q $&start_q_ps/$&finish_q_ps ps"
      foreach found error_single_i error_single_q error_merged
        if $found > pulse_err
          let pulse_err = $found
        end
      end
      if sum_error > d_err
        let d_err = sum_error
      end
      if offset > centre_err
        let centre_err = offset
      end
      if skew_start > iq_skew
        let iq_skew = skew_start
      end
      if skew_finish > iq_skew
        let iq_skew = skew_finish
      end
    end

    * Delay spread over the ten cells, each edge of each pulse
    foreach k 0 1 2
      let spread_start = start_high_{$k} - start_low_{$k}
      let spread_finish = finish_high_{$k} - finish_low_{$k}
      if spread_start > delay_spread
        let delay_spread = spread_start
      end
      if spread_finish > delay_spread
        let delay_spread = spread_finish
      end
    end
  end
end
let pulse_err_ps = pulse_err * 1e12
let d_err_ps = d_err * 1e12
let merged_centre_ps = centre_err * 1e12
let iq_skew_ps = iq_skew * 1e12
let delay_spread_ps = delay_spread * 1e12
echo pulse_err_ps = $&pulse_err_ps
echo d_err_ps = $&d_err_ps
echo merged_centre_ps = $&merged_centre_ps
echo iq_skew_ps = $&iq_skew_ps
echo delay_spread_ps = $&delay_spread_ps

* Device voltage
* Each gate of a cell or a data_delay replica is bounded by the instantaneous spread between the
* highest and the lowest of its own nets and both rails, which no terminal pair of its devices can
* exceed. The power inverters are taken exactly (drain against both rails and the gate), the
* coupling capacitors top plate to bottom plate, the shunt capacitors as outp and outn against vss,
* and the bias divider and its capacitor as vcm against vss and vdd.
let vmax_cell = 0
foreach c 0 1 2 3 4 5 6 7 8 9
  if $c < 4
    set lo = ( ip qp in qn )
  else
    if $c < 7
      set lo = ( xarr.ip_mid xarr.qp_mid xarr.in_mid xarr.qn_mid )
    else
      set lo = ( xarr.ip_end xarr.qp_end xarr.in_end xarr.qn_end )
    end
  end
  if $c < 7
    set data = ( xarr.di{$c} xarr.dq{$c} )
  else
    if $c = 7
      set data = ( xarr.dbi2 xarr.dbq2 )
    end
    if $c = 8
      set data = ( xarr.dbi1 xarr.dbq1 )
    end
    if $c = 9
      set data = ( xarr.dbi0 xarr.dbq0 )
    end
  end
  set cell = xarr.x{$c}

  * Gate nets: the NAND3, NAND2 and inverters of both sides
  let gate_bound = 0
  foreach g 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $g = 0
      set nets = ( $data[1] $lo[1] $lo[4] {$cell}.i_p_n {$cell}.xip.s1a {$cell}.xip.s1b {$cell}.xip.s2a {$cell}.xip.s2b {$cell}.xip.s3a {$cell}.xip.s3b )
    end
    if $g = 1
      set nets = ( $data[2] $lo[2] $lo[1] {$cell}.q_p_n {$cell}.xqp.s1a {$cell}.xqp.s1b {$cell}.xqp.s2a {$cell}.xqp.s2b {$cell}.xqp.s3a {$cell}.xqp.s3b )
    end
    if $g = 2
      set nets = ( $data[1] $lo[3] $lo[2] {$cell}.i_n_n {$cell}.xin.s1a {$cell}.xin.s1b {$cell}.xin.s2a {$cell}.xin.s2b {$cell}.xin.s3a {$cell}.xin.s3b )
    end
    if $g = 3
      set nets = ( $data[2] $lo[4] $lo[3] {$cell}.q_n_n {$cell}.xqn.s1a {$cell}.xqn.s1b {$cell}.xqn.s2a {$cell}.xqn.s2b {$cell}.xqn.s3a {$cell}.xqn.s3b )
    end
    if $g = 4
      set nets = ( {$cell}.i_p_n {$cell}.q_p_n {$cell}.drive_p {$cell}.xsp.s1 {$cell}.xsp.s2 )
    end
    if $g = 5
      set nets = ( {$cell}.i_n_n {$cell}.q_n_n {$cell}.drive_n {$cell}.xsn.s1 {$cell}.xsn.s2 )
    end
    if $g = 6
      set nets = ( {$cell}.drive_p {$cell}.p1 )
    end
    if $g = 7
      set nets = ( {$cell}.p1 {$cell}.p2 )
    end
    if $g = 8
      set nets = ( {$cell}.p2 {$cell}.p3 )
    end
    if $g = 9
      set nets = ( {$cell}.p3 {$cell}.p4 )
    end
    if $g = 10
      set nets = ( {$cell}.p4 {$cell}.gate_p )
    end
    if $g = 11
      set nets = ( {$cell}.drive_n {$cell}.n1 )
    end
    if $g = 12
      set nets = ( {$cell}.n1 {$cell}.n2 )
    end
    if $g = 13
      set nets = ( {$cell}.n2 {$cell}.n3 )
    end
    if $g = 14
      set nets = ( {$cell}.n3 {$cell}.n4 )
    end
    if $g = 15
      set nets = ( {$cell}.n4 {$cell}.gate_n )
    end
    let high = v(vdd)
    let low = 0 * v(vdd)
    foreach node $nets
      let value = v($node)
      let high = (high + value + abs(high - value)) / 2
      let low = (low + value - abs(low - value)) / 2
    end
    let spread = vecmax(high - low)
    if spread > gate_bound
      let gate_bound = spread
    end
  end
  let capacitor_p = vecmax(abs(v(outp) - v({$cell}.bottom_p)))
  let capacitor_n = vecmax(abs(v(outn) - v({$cell}.bottom_n)))
  let drain_p = vecmax(abs(v({$cell}.bottom_p)))
  let drain_n = vecmax(abs(v({$cell}.bottom_n)))
  let source_p = vecmax(abs(v(vdd) - v({$cell}.bottom_p)))
  let source_n = vecmax(abs(v(vdd) - v({$cell}.bottom_n)))
  let gate_p = vecmax(abs(v({$cell}.gate_p) - v({$cell}.bottom_p)))
  let gate_n = vecmax(abs(v({$cell}.gate_n) - v({$cell}.bottom_n)))
  echo "cell $c: gates $&gate_bound V, power inverter drains $&drain_p $&drain_n to vss, $&source_p $&source_n to vdd, $&gate_p $&gate_n to gate, capacitors $&capacitor_p $&capacitor_n V"
  foreach found gate_bound drain_p drain_n source_p source_n gate_p gate_n capacitor_p capacitor_n
    if $found > vmax_cell
      let vmax_cell = $found
    end
  end
end

* Data_delay replicas, one bound over each replica's nets and its input
foreach g 0 1 2 3
  if $g = 0
    set group = di
    set port = ti
    set lines = ( 0 1 2 3 4 5 6 )
  end
  if $g = 1
    set group = dq
    set port = tq
    set lines = ( 0 1 2 3 4 5 6 )
  end
  if $g = 2
    set group = dbi
    set port = bi
    set lines = ( 0 1 2 )
  end
  if $g = 3
    set group = dbq
    set port = bq
    set lines = ( 0 1 2 )
  end
  foreach n $lines
    let high = v(vdd)
    let low = 0 * v(vdd)
    foreach node decoded decode_s select picked merge_s1 merge_s2 merge_s3 merged buffer1 buffer2 buffer3 line
      let value = v(xarr.x{$group}{$n}.{$node})
      let high = (high + value + abs(high - value)) / 2
      let low = (low + value - abs(low - value)) / 2
    end
    let value = v(xarr.{$group}{$n})
    let high = (high + value + abs(high - value)) / 2
    let low = (low + value - abs(low - value)) / 2
    let value = v({$port}{$n})
    let high = (high + value + abs(high - value)) / 2
    let low = (low + value - abs(low - value)) / 2
    let spread = vecmax(high - low)
    echo "data_delay {$group}{$n}: $&spread V"
    if spread > vmax_cell
      let vmax_cell = spread
    end
  end
end
foreach node outp outn vcm
  let to_vss = vecmax(abs(v({$node})))
  echo "$node: $&to_vss V to vss"
  if to_vss > vmax_cell
    let vmax_cell = to_vss
  end
end
let to_vdd = vecmax(abs(v(vdd) - v(vcm)))
echo "vcm: $&to_vdd V to vdd"
if to_vdd > vmax_cell
  let vmax_cell = to_vdd
end
let vmax_cell_v = vmax_cell
echo vmax_cell_v = $&vmax_cell_v
.endc
.end
