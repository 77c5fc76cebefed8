stress: whole circuit through the worst codes for device voltage

.include txdac_bench.spice
.model logic_codes d_state(state_file="$ROOT/build/codes/stress.txt" clk_delay=10p reset_delay=10p)

* Start the top-plate bias at its settled value
.ic v(vcm)={0.45*vdd}

.control
set num_threads=1
set xtrtol=7
save v(vdd) v(outp) v(outn) v(vcm) v(xdut.xcore.lo0) v(xdut.xcore.lo180)
* Brace each variable, because ngspice reads a dot as part of a variable's name
foreach cell 0 1 2 3 4 5 6 7 8 9
  save v(xdut.xarray.x{$cell}.gate_p) v(xdut.xarray.x{$cell}.bottom_p)
  save v(xdut.xarray.x{$cell}.gate_n) v(xdut.xarray.x{$cell}.bottom_n)
end
tran 5p 75.5n 0 10p

* Take thresholds from the corner's supply
meas tran supply find v(vdd) at=5n
let high = 0.8*supply

* Divider start
let div_start = -1
let split = abs(v(xdut.xcore.lo0) - v(xdut.xcore.lo180))
meas tran div_start when split=$&high rise=1
if div_start < 0
  echo "stress: the divider did not start"
  quit 1
end
let div_start_ns = div_start*1e9
print div_start_ns

* Worst pair over the codes
* The worst codes, each held two baseband cycles, and the sign changes of I and Q at full amplitude
* follow each other from about 11 ns to the end, the last held code cut short by the stop time.
let device_vmax_v = 0

* Shunt capacitors to vcm and the decoupling capacitor to vss
let shunt_p = abs(v(outp) - v(vcm))
let shunt_n = abs(v(outn) - v(vcm))
let decoupling = abs(v(vcm))
foreach pair shunt_p shunt_n decoupling
  let peak = -1
  meas tran peak max $pair from=10n
  if peak < 0
    echo "stress: no peak of $pair"
    quit 1
  end
  echo "stress: $pair $&peak"
  if peak > device_vmax_v
    let device_vmax_v = peak
  end
end

* Power inverters and coupling capacitors of every cell
foreach cell 0 1 2 3 4 5 6 7 8 9
  foreach side p n
    let gate = v(xdut.xarray.x{$cell}.gate_{$side})
    let bottom = v(xdut.xarray.x{$cell}.bottom_{$side})
    let top = v(out$side)
    let pmos_ds = abs(v(vdd) - bottom)
    let pmos_gs = abs(v(vdd) - gate)
    let nmos_ds = abs(bottom)
    let nmos_gs = abs(gate)
    let gate_drain = abs(gate - bottom)
    let capacitor = abs(top - bottom)
    foreach pair pmos_ds pmos_gs nmos_ds nmos_gs gate_drain capacitor
      let peak = -1
      meas tran peak max $pair from=10n
      if peak < 0
        echo "stress: no peak of $pair in cell $cell side $side"
        quit 1
      end
      if peak > device_vmax_v
        let device_vmax_v = peak
        echo "stress: new worst $pair, cell $cell side $side, $&peak"
      end
    end
  end
end
print device_vmax_v
.endc
.end
