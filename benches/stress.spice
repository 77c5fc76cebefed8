stress: whole circuit held at the worst codes for device voltage

.include txdac_bench.spice
.model logic_codes d_state(state_file="$ROOT/build/codes/stress.txt" clk_delay=10p reset_delay=10p)

.control
set num_threads=1
set xtrtol=7
save v(vdd) v(outp) v(outn) v(xdut.xcore.lo0) v(xdut.xcore.lo180)
* Brace each variable, because ngspice reads a dot as part of a variable's name
foreach cell 0 1 2 3 4 5 6 7 8 9
  save v(xdut.xarray.x{$cell}.gate_p) v(xdut.xarray.x{$cell}.bottom_p)
  save v(xdut.xarray.x{$cell}.gate_n) v(xdut.xarray.x{$cell}.bottom_n)
end
tran 5p 80n

* Take thresholds from the corner's supply
meas tran supply find v(vdd) at=5n
let high = 0.8*supply

* Divider start
let split = abs(v(xdut.xcore.lo0) - v(xdut.xcore.lo180))
meas tran div_start when split=$&high rise=1
let div_start_ns = div_start*1e9
print div_start_ns

* Every terminal pair of both power inverters and coupling capacitors of every cell
* The codes (63,63) (63,1) (1,63) (62,62) (63,-1) (62,0) (0,62) follow each other from about 10 ns.
let device_vmax_v = 0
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
      meas tran peak max $pair from=10n
      if peak > device_vmax_v
        let device_vmax_v = peak
      end
    end
  end
end
print device_vmax_v
.endc
.end
