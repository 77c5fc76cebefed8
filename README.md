# metered-iq-txdac

metered-iq-txdac is a 2.45 GHz Cartesian RF-DAC driver for a radio transceiver in IHP SG13G2 1.2 V MOS. It takes 7-bit I and Q codes at 306.25 MHz and a 4.9 GHz differential clock, and drives a balun into 50 ohm. The design is built on 50%-LO signed I/Q interleaved up-conversion (Beikmirza, Shen, de Vreede and Alavi, "A Wideband Four-Way Doherty Bits-In RF-Out CMOS Transmitter", IEEE Journal of Solid-State Circuits, vol. 56, no. 12, 2021, Sections II and IV): the sign bits permute four 50% LO phases globally, and every array cell multiplies two adjacent phases into 25% pulses, gates them with its data and interleaves I and Q onto one voltage-mode class-D output. Its main figure is an I/Q image of -35 dBc or better without calibration.

```
 clk_p, clk_n 4.9 GHz
      |
  [divider] -- lo0 lo90 lo180 lo270 ------------------------+
                                                             |
 codes --[logic]-- sign_i sign_q ----------------> [phase_selector] -- [lo_buffer] -- ip qp in qn
 306.25 MHz   |                                                                          |
              +-- ti[6:0] tq[6:0] bi[2:0] bq[2:0] --> [data_delay] --> [dac_array: 7 x w8, w4, w2, w1]
                                                                                  |  outp outn vcm
                                                                    balun (Q 10) -- 50 ohm
```

The clock core (divider, phase selector and LO buffers) makes four 50% LO phases and routes them by sign. The array has ten cells, seven thermometer cells of weight 8 and binary cells of weight 4, 2 and 1. Each cell takes one I line and one Q line, each through its own data_delay, and drives outp and outn through a capacitively coupled inverter pair. The top plates are biased from vcm, which the array makes from vdd and which feeds the balun's centre tap. The logic registers the codes, saturates -64 to -63, and sends sign, thermometer and binary lines through kit buffers on vdig.

## Results

Every figure below comes from one run of `signoff run signoff/txdac.toml` (the whole CI job, at commit 5480f75) on the schematic, with every analog block as transistors and the logic acting in the whole-circuit benches. None comes from the model or an extracted layout yet. A figure in bold misses its row, and each miss stands in `signoff/pending`.

| Figure (bench) | Row | typ | slow | fast |
|---|---|---|---|---|
| Wanted tone at 3 dB back-off, dBm (ssb) | at least 0 | 1.51 | **-6.65** | 2.77 |
| Peak output power at full code, dBm (fullcode) | at least 6 | 7.80 | **5.81** | 8.80 |
| I/Q image, dBc (ssb) | -35 or better | -49.2 | **-34.5** | -41.4 |
| I/Q image, worst of 8 mismatch samples at typ, dBc (ssb) | -30 or better | **-29.1** | | |
| LO leakage, dBc (leak) | -40 or better | -201.9 | -52.8 | -209.1 |
| C-IMD3, dBc (ssb) | -30 or better | -32.0 | **-3.0** | -46.3 |
| Supply power at full code, mW (fullcode) | at most 50 at typ | 42.2 | 30.4 | 53.8 |
| Device voltage, V (stress) | at most 1.32 | **1.393** | 1.229 | **1.553** |
| Sign lag at the cells, ps (ssb) | within 100 | -9.3 | -48.8 | 2.0 |
| Data change against mid-pulse, ps (ssb) | within 25 | 8.9 | **47.6** | 5.5 |
| Divider start, ns (ssb, fullcode, leak, stress) | at most 3 | 0.87 | 0.98 | 0.81 |
| Quadrature error, ps (quad) | at most 0.8 | 0.35 | 0.26 | 0.21 |
| LO duty error, % (quad) | at most 0.5 | 0.33 | 0.29 | 0.08 |
| I against Q duty, % (quad) | at most 0.2 | 0.15 | 0.07 | 0.04 |
| LO edge at the farthest cell, ps (quad) | at most 35 | 33.2 | **47.9** | 24.1 |
| 25 % pulse width error, ps (cell) | at most 4 | **11.2** | **no pulse** | **5.5** |
| Cell gates, I against Q, ps (cell) | at most 0.3 | 0.09 | **no pulse** | 0.11 |

At typical and fast the zero-code carrier lies at the simulator's numerical floor, because every cell holds its output and the P and N halves are exactly alike in the schematic.

![Spectrum of the ssb bench at typical](doc/ssb_spectrum_typ.png)

The spectrum above comes from the same run (ssb at typical, schematic). The spur at -287 MHz is the baseband sample image at 306.25 MHz minus the tone, which the zero-order hold of the DAC leaves about 22 dB below the tone. The stretch row for the image (-45 dBc at typical) is met on the schematic at -49.2 dBc. A run with a 1 ps step cap and `reltol=1e-4` reads -47.8 dBc, so the image figures of the CI's faster setting can be about 1.5 dB optimistic (`doc/simulation_time.md`). The divider divides up to 6.0 GHz at the slow corner (`make divider`, schematic, `doc/divider_speed.md`), against the 4.9 GHz clock. At the slow corner the separate 25 % pulses die in the smaller cells, which costs the tone, C-IMD3 and output power there (`doc/slow_corner.md`).

## Using it

You need the chip machine's tools on PATH: ngspice 45, Icarus Verilog and `signoff`, the project's tested sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

Run the main job, the single-sideband bench at typical, which prints its figures and writes `build/ssb_spectrum.png`:

```
python3 -m pip install -r requirements.txt && make ssb
```

Run the tests, as CI does. The script installs the packages it needs and then runs the test command, `make test` (build, unit tests, `signoff run signoff/txdac.toml` whole, then the open list). It takes about 95 minutes on 8 cores:

```
bash .ci/run
```

`make divider` runs the divider sweep at the slow corner, and `make tables` remakes the sizing tables in `sizing/tables`.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, all analog blocks |
| clk_p, clk_n | in | 4.9 GHz differential clock, rail to rail |
| sign_i, sign_q | in | Sign of I and Q (1 is negative), from the logic |
| ti[6:0], tq[6:0] | in | Thermometer lines of magnitude bits 5:3 |
| bi[2:0], bq[2:0] | in | Magnitude bits 2:0 |
| outp, outn | out | Array outputs to the balun primary |
| vcm | out | Top-plate bias for the balun's centre tap |

## Run time

Each ngspice run is one thread. The CPU minutes at typical below were read from `time` of `signoff sim` runs of each bench at typical, and for leak and stress from the CPU time of their processes during the CI run.

| Bench | Simulated time | CPU minutes at typical |
|---|---|---|
| ssb | 72.3 ns | 22.5 |
| fullcode | 72.3 ns | 22.7 |
| leak | 127.3 ns | about 38 |
| stress | 80 ns | about 24 |
| quad | 12 ns, clock core with the array | about 6 |
| cell | 9.2 ns, array alone | 3.4 |
| logic_demo | 75 ns, logic and kit buffers | 0.15 |
| `make divider` (slow corner sweep) | 17 clock rates | 2.5 |

The whole CI job ran 29 ngspice runs (four whole-circuit benches at three corners, eight mismatch samples of ssb, and the block benches) in 93.5 minutes of wall time and 532 CPU minutes on 8 cores, against an aim of 30 minutes. The whole-circuit benches are about twice their CPU budgets (`doc/simulation_time.md`), so each sets `minutes` in `signoff/txdac.toml`.

## Files

| Folder | Contents |
|---|---|
| spice/ | One block a file |
| benches/ | ngspice testbenches, the balun model, the logic front end and its code tables |
| rtl/ | Sign-magnitude retiming and thermometer decode |
| model/ | Spectrum measurement and plot |
| sizing/ | ngspice sweeps and the tables they write |
| signoff/ | Locked limits, configuration, open list |
| tests/ | Tests of the project's own code |
| doc/ | Design review table, failure notes, plots |
