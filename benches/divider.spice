Divider toggle rate at the slow corner

* Kit corner libraries, since this bench runs outside signoff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.temp 85
.option method=gear reltol=1e-4

.include ../spice/divider.spice
.include ../spice/phase_selector.spice

.param vsup=1.08 fclk=5g
* 0-100% ramp for 25 ps 10-90% edges
.param tramp=31.25p

* Supplies, ramped
Vdd vdd 0 PWL(0 0 100p {vsup})
Vss vss 0 0

* Clock through 50 ohm
Vclkp clkp_src 0 PULSE(0 {vsup} 150p {tramp} {tramp} {0.5/fclk-tramp} {1/fclk})
Vclkn clkn_src 0 PULSE({vsup} 0 150p {tramp} {tramp} {0.5/fclk-tramp} {1/fclk})
Rclkp clkp_src clk_p 50
Rclkn clkn_src clk_n 50

* Divider with its selector load, signs held at 00
Xdiv vdd vss clk_p clk_n lo0 lo90 lo180 lo270 divider
Xsel vdd vss lo0 lo90 lo180 lo270 vss vss ip qp in qn phase_selector

.control
set num_threads=1
pre_osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
save v(lo0) v(lo90) v(lo180)
let vhalf = 0.54
let fmax = 0
let lastpass = 0

* Step the clock up until the divider fails
foreach fghz 4.0 4.25 4.5 4.75 5.0 5.25 5.5 5.75 6.0 6.25 6.5 6.75 7.0 7.25 7.5 7.75 8.0
  let fhz = $fghz * 1e9
  alterparam fclk = $&fhz
  reset
  let tclk = 1e-9 / $fghz
  * Settle past the divider's start, about 2 ns after the supply at slow, then 12 clock periods
  let tsettle = 3e-9 + 12 * tclk
  let tstop = tsettle + 14 * tclk
  let tmax = tclk / 40
  tran 0.5p $&tstop 0 $&tmax

  * Sentinels, so a failed measure reads as a failure
  let period = -1
  let first = -1
  let lag = -1
  let swing_high = 0
  let swing_low = 0
  meas tran period trig v(lo0) val=$&vhalf rise=1 from=$&tsettle targ v(lo0) val=$&vhalf rise=5 from=$&tsettle
  meas tran first when v(lo0)=$&vhalf rise=1 from=$&tsettle
  if first > 0
    meas tran lag when v(lo90)=$&vhalf rise=1 from=$&first
  end
  let lo_diff = v(lo0) - v(lo180)
  meas tran swing_high max lo_diff from=$&tsettle
  meas tran swing_low min lo_diff from=$&tsettle

  * Divides: four LO periods in eight clocks, lo90 a quarter LO period behind, full swing
  let ok = 1
  if abs(period - 8 * tclk) > 0.02 * 8 * tclk
    let ok = 0
  end
  if lag - first < 0.3 * tclk
    let ok = 0
  end
  if lag - first > 0.7 * tclk
    let ok = 0
  end
  if swing_high < 0.8 * 1.08
    let ok = 0
  end
  if swing_low > -0.8 * 1.08
    let ok = 0
  end
  if ok = 1
    echo divider at $fghz GHz: divides
    let fmax = $fghz
  else
    echo divider at $fghz GHz: fails
    break
  end
end

* The lowest step must divide, or there is no figure
if fmax = 0
  echo divider fails at the lowest step
  quit 1
end
echo divider_fmax_ghz = $&fmax
quit 0
.endc
.end
