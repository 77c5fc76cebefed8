Cell testbench, short deck
.include spice/dac_array.spice

* Timing
* Source edges into the LO buffer's last stage, picked from the supply: 10-90% edges of 32.6 ps at
* 1.2 V, 47.6 ps at 1.08 V and 23.6 ps at 1.32 V, the quad bench's line edges at each corner. The
* lines' own edges at the far end follow from the last stage and the cells' load, and the deck
* prints them as lo_edge_rise_ps and lo_edge_fall_ps.
.param period={1/2.45g}
.param edge={vdd < 1.14 ? 47.6p : (vdd > 1.26 ? 23.6p : 32.6p)}
.param ramp={edge/0.8}
.param data_edge=30p

* Windows
* Twelve windows of five LO periods, each starting on a whole period: I alone, Q alone and both on,
* in sign states 00, 10, 11 and 01. Data change in the middle of the first LO quarter of a window.
.param first=2
.param length=5
.param e0={(first+0*length)*period+period/8-data_edge/2}
.param e1={(first+1*length)*period+period/8-data_edge/2}
.param e2={(first+2*length)*period+period/8-data_edge/2}
.param e3={(first+3*length)*period+period/8-data_edge/2}
.param e4={(first+4*length)*period+period/8-data_edge/2}
.param e5={(first+5*length)*period+period/8-data_edge/2}
.param e6={(first+6*length)*period+period/8-data_edge/2}
.param e7={(first+7*length)*period+period/8-data_edge/2}
.param e8={(first+8*length)*period+period/8-data_edge/2}
.param e9={(first+9*length)*period+period/8-data_edge/2}
.param e10={(first+10*length)*period+period/8-data_edge/2}
.param e11={(first+11*length)*period+period/8-data_edge/2}

* Sign changes
* sign_i changes in the middle of the quarter [0, 90) and sign_q in the middle of [90, 180), where the
* swapped phases are equal, as the phase selector would make them, so the lines switch without a glitch.
.param change_10={(first+3*length)*period+period/8}
.param change_11={(first+6*length)*period+3*period/8}
.param change_01={(first+9*length)*period+period/8}

* Supplies, the measured cells on their own
Vdd vdd 0 {vdd}
Vdd_cell vdd_cell 0 {vdd}
Vcm vcm 0 {0.45*vdd}

* LO phases, lo0 rising through mid-swing on every whole period
Vlo0 lo0 0 pulse(0 {vdd} {period-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
Vlo90 lo90 0 pulse(0 {vdd} {period+period/4-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
Vlo180 lo180 0 pulse(0 {vdd} {period/2-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
Vlo270 lo270 0 pulse(0 {vdd} {3*period/4-ramp/2} {ramp} {ramp} {period/2-ramp} {period})

* Sign state selects, 00, 10, 11 and 01 in turn
Vs00 s00 0 pwl(0 1 {change_10} 1 {change_10+1p} 0)
Vs10 s10 0 pwl(0 0 {change_10} 0 {change_10+1p} 1 {change_11} 1 {change_11+1p} 0)
Vs11 s11 0 pwl(0 0 {change_11} 0 {change_11+1p} 1 {change_01} 1 {change_01+1p} 0)
Vs01 s01 0 pwl(0 0 {change_01} 0 {change_01+1p} 1)

* Last-stage inputs, the complement of each line's phase as the sign map gives it, through 50 ohm
Bip sip 0 v = {vdd} - v(s00)*v(lo0) - v(s10)*v(lo270) - v(s11)*v(lo180) - v(s01)*v(lo90)
Bqp sqp 0 v = {vdd} - v(s00)*v(lo270) - v(s10)*v(lo0) - v(s11)*v(lo90) - v(s01)*v(lo180)
Bin sin 0 v = {vdd} - v(s00)*v(lo180) - v(s10)*v(lo90) - v(s11)*v(lo0) - v(s01)*v(lo270)
Bqn sqn 0 v = {vdd} - v(s00)*v(lo90) - v(s10)*v(lo180) - v(s11)*v(lo270) - v(s01)*v(lo0)
Rip sip ip_3 50
Rqp sqp qp_3 50
Rin sin in_3 50
Rqn sqn qn_3 50

* LO buffer's last stage, sizes as in lo_buffer
XMNIP4 ip ip_3 0 0 sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMPIP4 ip ip_3 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u
XMNQP4 qp qp_3 0 0 sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMPQP4 qp qp_3 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u
XMNIN4 in in_3 0 0 sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMPIN4 in in_3 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u
XMNQN4 qn qn_3 0 0 sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMPQN4 qn qn_3 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u
XMNXIP in ip 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMPXIP in ip vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
XMNXIN ip in 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMPXIN ip in vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
XMNXQP qn qp 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMPXQP qn qp vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
XMNXQN qp qn 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMPXQN qp qn vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
XCW3IP ip_3 0 cparasitic c=3f
XCW3QP qp_3 0 cparasitic c=3f
XCW3IN in_3 0 cparasitic c=3f
XCW3QN qn_3 0 cparasitic c=3f

* Line model of dac_array, three sections
XRIP1 ip ip_mid 0 rsil w=2u l=1u
XRIP2 ip_mid ip_end 0 rsil w=2u l=1u
XRQP1 qp qp_mid 0 rsil w=2u l=1u
XRQP2 qp_mid qp_end 0 rsil w=2u l=1u
XRIN1 in in_mid 0 rsil w=2u l=1u
XRIN2 in_mid in_end 0 rsil w=2u l=1u
XRQN1 qn qn_mid 0 rsil w=2u l=1u
XRQN2 qn_mid qn_end 0 rsil w=2u l=1u
XLIP0 ip 0 cparasitic c=10f
XLIP1 ip_mid 0 cparasitic c=10f
XLIP2 ip_end 0 cparasitic c=10f
XLQP0 qp 0 cparasitic c=10f
XLQP1 qp_mid 0 cparasitic c=10f
XLQP2 qp_end 0 cparasitic c=10f
XLIN0 in 0 cparasitic c=10f
XLIN1 in_mid 0 cparasitic c=10f
XLIN2 in_end 0 cparasitic c=10f
XLQN0 qn 0 cparasitic c=10f
XLQN1 qn_mid 0 cparasitic c=10f
XLQN2 qn_end 0 cparasitic c=10f

* Data sources through 50 ohm, I in windows 0, 2, 3, 5, 6, 8, 9 and 11, Q in the others but 0, 3, 6 and 9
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
XDI8 di_8 data_i
XDQ8 dq_8 data_q
XDI4 di_4 data_i
XDQ4 dq_4 data_q
XDI2 di_2 data_i
XDQ2 dq_2 data_q
XDI1 di_1 data_i
XDQ1 dq_1 data_q

* Measured cells, weight 8 at the head of the lines and the binary cells at their end, as in the array
Xw8 vdd_cell 0 di_8 dq_8 ip qp in qn outp outn dac_cell weight=8
Xw4 vdd_cell 0 di_4 dq_4 ip_end qp_end in_end qn_end outp outn dac_cell weight=4
Xw2 vdd_cell 0 di_2 dq_2 ip_end qp_end in_end qn_end outp outn dac_cell weight=2
Xw1 vdd_cell 0 di_1 dq_1 ip_end qp_end in_end qn_end outp outn dac_cell weight=1

* Idle weight-8 cells, the rest of the array's load on the lines
Xidle1 vdd 0 0 0 ip qp in qn outp outn dac_cell weight=8
Xidle2 vdd 0 0 0 ip qp in qn outp outn dac_cell weight=8
Xidle3 vdd 0 0 0 ip qp in qn outp outn dac_cell weight=8
Xidle4 vdd 0 0 0 ip_mid qp_mid in_mid qn_mid outp outn dac_cell weight=8
Xidle5 vdd 0 0 0 ip_mid qp_mid in_mid qn_mid outp outn dac_cell weight=8
Xidle6 vdd 0 0 0 ip_mid qp_mid in_mid qn_mid outp outn dac_cell weight=8

* Lumped top-plate load to vcm
CTP outp vcm 3.3p
RTP outp vcm 40
CTN outn vcm 3.3p
RTN outn vcm 40

* Every net of the measured cells, saved for the device voltage
.include cell_saves.spice

.control
set num_threads=1
save v(ip) v(qp) v(in) v(qn) v(ip_end) v(qp_end) v(in_end) v(qn_end) vdd_cell#branch
foreach w 8 4 2 1
  foreach node gate_p gate_n bottom_p bottom_n
    save v(xw{$w}.{$node})
  end
end

* Run a little past the end of the last window, because the printed stop time is rounded
let period = 1 / 2.45e9
let stop_time = (2 + 12 * 5) * period + 20e-12
tran 1p $&stop_time 0 5p
echo cell: transient done

let vsup = v(vdd_cell)[0]
let vhalf = 0.5 * vsup
let vlow = 0.1 * vsup
let vhigh = 0.9 * vsup

* Plate differences and the measured cells' supply power for the phasors
let plate_w8 = v(xw8.bottom_p) - v(xw8.bottom_n)
let plate_w4 = v(xw4.bottom_p) - v(xw4.bottom_n)
let plate_w2 = v(xw2.bottom_p) - v(xw2.bottom_n)
let plate_w1 = v(xw1.bottom_p) - v(xw1.bottom_n)
let supply_w = -vdd_cell#branch * v(vdd_cell)
set wr_singlescale
set wr_vecnames
wrdata cell_plates.txt plate_w8 plate_w4 plate_w2 plate_w1 supply_w

* Line edges at the far end, 10-90%, in the last window
let edge_from = (2 + 11 * 5 + 3) * period
let lo_rise = -1
let lo_fall = -1
meas tran lo_rise trig v(ip_end) val=$&vlow rise=1 from=$&edge_from targ v(ip_end) val=$&vhigh rise=1 from=$&edge_from
meas tran lo_fall trig v(ip_end) val=$&vhigh fall=1 from=$&edge_from targ v(ip_end) val=$&vlow fall=1 from=$&edge_from
if lo_rise < 0
  echo cell: no full rising edge on ip_end
  quit 1
end
if lo_fall < 0
  echo cell: no full falling edge on ip_end
  quit 1
end
let lo_edge_rise_ps = lo_rise * 1e12
let lo_edge_fall_ps = lo_fall * 1e12
echo lo_edge_rise_ps = $&lo_edge_rise_ps
echo lo_edge_fall_ps = $&lo_edge_fall_ps

* Power-inverter input low time and plate edges with single pulses
* The cell in the array forms its pulses at the input, so it has no carrier and select chains whose
* high times could be printed. Every node is read in the fourth period of the I-alone window of state
* 00, where each power inverter sees a single pulse. A pulse that starts after that period belongs to
* a later window, so the single pulse is reported as missing instead.
let open = (2 + 3) * period
let close = open + period
foreach w 8 4 2 1
  let t_rise = -1
  let t_fall = -1
  meas tran t_fall when v(xw{$w}.gate_p)=$&vhalf fall=1 from=$&open
  if t_fall < 0
    echo "cell: no pulse on gate_p of weight $w"
    quit 1
  end
  if t_fall > close
    echo "cell: no single pulse reaches vdd/2 on gate_p of weight $w"
  else
    meas tran t_rise when v(xw{$w}.gate_p)=$&vhalf rise=1 from=$&t_fall
    if t_rise < 0
      echo "cell: pulse without an end on gate_p of weight $w"
      quit 1
    end
    let low_ps = (t_rise - t_fall) * 1e12
    echo low_gate_p_w{$w}_ps = $&low_ps
  end

  * A plate that misses 90% of the rail in a single pulse has no 10-90% edge, so its peak is printed
  * in any case and the edges only where the swing completes.
  let t_up = -1
  meas tran t_up when v(xw{$w}.bottom_p)=$&vhalf rise=1 from=$&open
  if t_up < 0
    echo "cell: no pulse on bottom_p of weight $w"
    quit 1
  end
  let pulse_from = open
  let pulse_to = close
  if t_up < close
    let pulse_from = t_up - period / 4
    let pulse_to = t_up + period / 2
  else
    echo "cell: no single pulse reaches vdd/2 on bottom_p of weight $w"
  end
  let plate_peak = -10
  meas tran plate_peak max v(xw{$w}.bottom_p) from=$&pulse_from to=$&pulse_to
  if plate_peak < -5
    echo "cell: no peak on bottom_p of weight $w"
    quit 1
  end
  echo plate_peak_w{$w}_v = $&plate_peak
  if plate_peak < vhigh
    echo "cell: bottom_p of weight $w stays below 90% of the supply in a single pulse"
  else
    let plate_rise = -1
    let plate_fall = -1
    meas tran plate_rise trig v(xw{$w}.bottom_p) val=$&vlow rise=1 from=$&pulse_from targ v(xw{$w}.bottom_p) val=$&vhigh rise=1 from=$&pulse_from
    meas tran plate_fall trig v(xw{$w}.bottom_p) val=$&vhigh fall=1 from=$&t_up targ v(xw{$w}.bottom_p) val=$&vlow fall=1 from=$&t_up
    if plate_rise < 0
      echo "cell: no 10-90% rise on bottom_p of weight $w"
      quit 1
    end
    if plate_fall < 0
      echo "cell: no 90-10% fall on bottom_p of weight $w"
      quit 1
    end
    let rise_ps = plate_rise * 1e12
    let fall_ps = plate_fall * 1e12
    echo plate_rise_w{$w}_ps = $&rise_ps
    echo plate_fall_w{$w}_ps = $&fall_ps
  end
end
.endc

* Largest voltage across the terminal pairs of every device of the measured cells, over the whole run
.include cell_pairs.spice
.end
