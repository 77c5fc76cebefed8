load: impedance at the summing nodes at 2.45 GHz, array held at full code

.include spice/dac_array.spice
.include benches/balun.spice

* Supply and held inputs through 50 ohm
* Every data line is high and the LO lines are frozen with ip and qn high, so every P-side power
* inverter holds its bottom plate at vdd and every N-side one at vss. Each cell then ties its coupling
* capacitor to a rail through the on-resistance of its switch, as it does between edges.
vdd vdd 0 {vdd}
vdata data_source 0 {vdd}
rdata data_source data 50
vip ip_source 0 {vdd}
rip ip_source ip 50
vqn qn_source 0 {vdd}
rqn qn_source qn 50
vin in_source 0 0
rin in_source in 50
vqp qp_source 0 0
rqp qp_source qp 50

xarray vdd 0 data data data data data data data data data data data data data data data data data data data data
+ ip qp in qn outp outn vcm dac_array
xbalun outp outn vcm rf balun
rload rf 0 50

* Differential test current into outp and out of outn
* The switching cells act as a current source (the bottom-plate swing through the coupling capacitors)
* in parallel with the array's own capacitance, so the voltage across outp and outn per ampere is the
* impedance they drive. It contains the coupling, shunt and wire capacitance and the balun into 50 ohm.
iprobe outn outp dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.45e9 2.45e9

let impedance = v(outp) - v(outn)
let load_phase_deg = 180/pi*ph(impedance)
let load_ohm = mag(impedance)
let load_real_ohm = real(impedance)
print load_phase_deg load_ohm load_real_ohm
.endc
.end
