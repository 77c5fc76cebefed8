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

The clock core (divider, phase selector and LO buffers) makes four 50% LO phases and routes them by sign. The array has ten cells, seven thermometer cells of weight 8 and binary cells of weight 4, 2 and 1. Each cell takes one I line and one Q line, each through its own data_delay, and drives outp and outn through a capacitively coupled inverter pair. The top plates are biased from vcm, which the array makes at 0.45 vdd from vdd with a kit resistor divider and 68 pF of MIM, and which feeds the balun's centre tap. A 2 pF MIM shunt from each summing node to vcm slows the top-plate edges, and the balun model resonates the array's 1.82 pF differential output capacitance at 2.45 GHz. The logic registers the codes, saturates -64 to -63, and sends sign, thermometer and binary lines through kit buffers on vdig.

## Results

Every figure below comes from the schematic, with every analog block as transistors and the logic acting in the whole-circuit benches. None comes from the model or an extracted layout yet. Every one comes from one run of `signoff run signoff/txdac.toml` (the whole CI job on a clean clone, at commit a366de2). The job at commit 17f7f06, whose netlists differ only by a comment, printed the same figures. A figure in bold misses its row, and each miss stands in `signoff/pending`. The whole-circuit benches integrate with the trapezoidal method at a 10 ps step cap, which reads the image of the ssb record at typical 1.8 dB better than a converged run (-49.6 against -47.8 dBc on the first array), so every image figure below can be up to about 1.8 dB optimistic (`doc/simulation_time.md`).

| Figure (bench) | Row | typ | slow | fast |
|---|---|---|---|---|
| Wanted tone at 3 dB back-off, dBm (ssb) | at least 0 | 2.50 | **-5.46** | 3.54 |
| Peak output power at full code, dBm (fullcode) | at least 6 | 8.79 | 6.59, fails with the drawn core | 9.47 |
| I/Q image, dBc (ssb) | -35 or better | -48.8, fails with the drawn core | -40.8, fails with the drawn core | -41.3 |
| I/Q image, worst of 8 mismatch samples at typ, dBc (ssb) | -30 or better | -30.1 | | |
| LO leakage, dBc (leak) | -40 or better | -228.4 | -65.3 | -223.5 |
| C-IMD3, dBc (ssb) | -30 or better | **-29.0** | **-3.1** | -50.2 |
| C-IMD3 of the 16 codes held, dBc (codes) | -36 or better | **-29.0** | **-2.8** | -63.7 |
| Supply power at full code, mW (fullcode) | at most 50 at typ | 47.9 | 33.4 | 60.3 |
| Supply power at I = +63, Q = 0, mW (leak) | at most 50 at typ | 41.9 | 11.6 | 54.1 |
| Top-plate bias step, mV (leak) | at most 50 | 29.5 | 0.5 | 34.5 |
| Top-plate bias ripple, mV (leak) | at most 50 | 18.1 | 0.2 | 22.6 |
| Load phase at 2.45 GHz, degrees (load) | within 10 at typ | 0.0 | not run | not run |
| Device voltage, power stage and array capacitors, V (stress) | at most 1.32 | **1.375** | 1.263 | **1.498** |
| Device voltage, clock core, each device's own terminal pairs, V (quad) | at most 1.32 | **1.493** | **1.352** | **1.628** |
| Device voltage, four measured cells, each device's own terminal pairs, V (cell) | at most 1.32 | **1.690** | **1.557** | **1.815** |
| Sign lag at the cells, ps (ssb) | within 100 | 4.2 | 2.1 | 1.6 |
| Data change against mid-pulse, ps (ssb) | within 25 | -10.3 | -11.6 | 1.6 |
| Data change against mid-pulse, ps (phase) | within 25 | -9.1 | -9.8 | 2.2 |
| LO pulse width after a sign change against a clean change, worst, ps (phase) | at most 5 | **204.8** | **212.8** | **102.6** |
| Divider start after power-up, 1 ns supply ramp with the clock from 1 ns, and 100 ps ramp under a running clock, ns (startup) | at most 3 | 2.03, 1.24 | 2.94, 2.15 | 1.56, 0.77 |
| LO period over the last 2 ns after each power-up, nominal and on 8 mismatch samples, ps (startup) | 404.08 to 412.24 | 408.16 | 408.16 | 408.16 |
| Divider start after power-up, worst of 8 mismatch samples, 1 ns and 100 ps ramps, ns (startup) | at most 3 | 1.83, 1.03 | 2.53, 2.15 | 1.56, 0.77 |
| LO period from both halves of each latch equal, ps (startup_held) | 404.08 to 412.24 | 408.16 | 408.16 | 408.16 |
| Divider start, lo0 against lo180, ns (ssb, fullcode, leak, stress) | at most 3 | 1.48 | 2.58 | 1.35 |
| Quadrature error, ps (quad) | at most 0.8 | 0.31 | 0.27 | 0.24 |
| LO duty error, % (quad) | at most 0.5 | 0.35 | 0.22 | 0.16 |
| I against Q duty, % (quad) | at most 0.2 | 0.14 | 0.12 | 0.05 |
| LO edge at the farthest cell, ps (quad) | at most 35 | 32.6 | **47.7** | 23.7 |
| C-IMD3 of the array model from the cells' phasors, dBc (cell) | -43 or better | **-30.7** | **-3.0** | **-32.5** |
| Phase of Q against I beyond a quarter period, worst cell, ps (cell) | at most 0.3 | 0.03 | **54.2** | 0.008 |
| Per-unit phase spread over the weights, ps (cell) | at most 10 | **29.8** | **44.4** | **19.3** |

Both rows name the extracted core. With the drawn core as it stands the whole circuit misses the image row at typical and slow, and at slow its divider does not divide, so it gives no carrier.

At typical and fast the zero-code carrier lies at the simulator's numerical floor, because every cell holds its output and the P and N halves are exactly alike in the schematic. At slow no single 25 % pulse reaches a power inverter (`doc/slow_corner.md`), and at I = +63, Q = 0 every cell sends single pulses, so the supply power, top-plate step and ripple of the leak bench at slow come from an array that barely draws current (11.6 mW) and say nothing about the bias. The same loss shows on the codes bench, whose axis codes carry almost no carrier at slow, and on the cell bench, whose plates stay still at slow in every window with one bit on. The worst mismatch sample meets its row by 0.08 dB, inside the integration setting's possible 1.8 dB optimism, so the mismatch work still has to give it margin. `make mismatch` runs the quad bench under the same eight seeds, one gate group at a time: no group dominates, and five attempts with longer or stronger devices moved its image by at most 0.5 dB (`doc/image_mismatch.md`). The stretch row for the image (-45 dBc at typical) reads -48.8 dBc. The load bench runs at typical only, where its row holds; the same deck gave -7.6 degrees at slow and 10.5 at fast (`doc/balun_load.md`).

![Spectrum of the ssb bench at typical](doc/ssb_spectrum_typ.png)

The spectrum above comes from the CI job at commit 06f94ad (ssb at typical, schematic), whose figures the later jobs repeat. The spur at -287 MHz is the baseband sample image at 306.25 MHz minus the tone, which the zero-order hold of the DAC leaves about 23 dB below the tone. The divider divides up to 5.75 GHz at the slow corner (`make divider`, schematic, `doc/divider_speed.md`), against the 4.9 GHz clock. It starts from a power-up with no reset and no initial condition: the startup benches power the clock core up from 0 V twice, and start it from the state in which both halves of each latch are equal, which the first divider kept at slow (`doc/divider_start.md`).

The cells are judged by the fundamental that each adds in every sign state. The cell bench (`doc/cell_bench.md`) drives four cells of weight 8, 4, 2 and 1 on a lumped top-plate load through the LO buffer's last stage and the array's line model, takes the phasors I, Q and B of every bottom plate in all four sign states, and puts them through the array model (`model/array_model.py`), which sums them over the 16 codes of the ssb record. The codes bench (`doc/codes_bench.md`) holds the same 16 codes on the whole array with the balun, so it adds the power stage under the full top-plate swing and the real line load. At typical the static codes read -29.0 dBc of C-IMD3 and the ssb -29.0 dBc, so nearly all of the ssb's C-IMD3 at typical is static. The 45-degree codes come out about 4.5 % stronger than the axis codes, a term of the power inverter's unequal pull-up and pull-down. A power PMOS of 5.43 um a unit instead of 4.3 um met the C-IMD3 row at typical (-32.4 dBc on the ssb), but it moved one mismatch sample of the image from -30.04 to -29.94 dBc, so it was taken back (`doc/power_inverter_balance.md`). A cell built on carrier and select chains that meet in a NAND2 pre-driver was sized 21 times within 70 MOS, and its best read -18.6, -24.4 and -21.3 dBc on the cell bench, so the array keeps the first cell (`doc/cell_fundamental.md`).

Both sign bits leave the logic on one baseband edge, so one channel's sign changes land in the middle of a pulse, and the phase bench finds a line pulse cut or lengthened after every one of its eight changes, by 34 to 205 ps at typical and up to 214 ps at slow. Three ways of retiming each sign bit on its own LO edge were tried, and none landed every change inside its clean quarter at all three corners (`doc/sign_retiming.md`).

## Clock core layout

![Clock core layout](doc/clock_core_layout.png)

The clock core is drawn from the kit's PCells by `layout/clock_core.py`, which reads every size from the block files (`doc/clock_core_layout.md`). It takes 45,446 um² (126 x 360 um). `signoff run signoff/clock_core.toml` finds no DRC violation and an LVS match of its 276 MOS, extracts 2,074 fF of wiring, and catches the planted layout fault. The extracted core misses its quad row, with a quadrature error of 14.4 ps at typical and 4.35 ps at fast against 0.8 ps. At slow the extracted divider does not halve the clock: its lines repeat irregularly, mostly every 880 to 920 ps instead of 408 ps, each staying high for 390 to 460 ps instead of 204 ps, and the deck stops in sign state 11 with no value (lines plotted from a rerun of the CI job's deck at slow). Every whole-circuit bench above simulates the clock core's schematic with its estimated wire loads. The peak-power and image rows name the extracted core. With the drawn core as it stands the whole circuit misses the image row at typical and slow, and at slow its divider does not divide, so it gives no carrier. On an earlier drawing about 6 of 10 ps came from coupling between switching nets.

## Using it

You need the chip machine's tools on PATH: ngspice 45, Icarus Verilog and `signoff`, the project's tested sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

Run the main job, the single-sideband bench at typical, which prints its figures and writes `build/ssb_spectrum.png`:

```
python3 -m pip install -r requirements.txt && make ssb
```

Run the tests, as CI does. The script installs the packages it needs and then runs the test command, `make test` (build and the clock core's layout, unit tests, `signoff run signoff/txdac.toml` whole, `signoff run signoff/clock_core.toml`, then the open list). It took 51 minutes on 8 cores at commit 17f7f06:

```
bash .ci/run
```

The sign-off runs also plant the faults in `tests/faults/` on copies of the project. A data_delay line resistor drawn a tenth as long must fail the phase bench's data_phase_short row, and a ground shield drawn over the in and qn lines of the clock core's layout must fail its LVS.

`make layout` draws the clock core into `build/layout/clock_core.gds` (`doc/clock_core_layout.md`). `make divider` runs the divider sweep at the slow corner, `make startup` runs both startup benches at each process corner with both ends of the supply and temperature ranges (`doc/divider_start.md`), `make crossings` runs the block benches at the crossed corners outside CI (`doc/crossed_corners.md`), `make mismatch` runs the quad and cell benches under mismatch by gate group (`doc/image_mismatch.md`), and `make tables` remakes the sizing tables in `sizing/tables`.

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

Each ngspice run is one thread. The CPU minutes below were read from the processes of the CI job at commit 17f7f06, sampled every 15 s, so each is good to about a quarter of a minute. Runs that share the machine's eight cores run slower, so the same bench can differ by a minute or two between jobs: the job at commit 1594d22, with nearly the same whole-circuit netlist, took 13.8 CPU minutes for ssb at typical against 12.6 here. The whole-circuit decks integrate with the trapezoidal method at a 10 ps step cap (`doc/simulation_time.md`).

| Bench | Simulated | typ | slow | fast |
|---|---|---|---|---|
| ssb | 72.3 ns, whole circuit | 12.6 | 10.9 | 14.8 |
| fullcode | 72.3 ns, whole circuit | 12.6 | 11.4 | 15.1 |
| leak | 126.1 ns, whole circuit | 19.6 | 18.6 | 22.1 |
| stress | 75.5 ns, whole circuit | 11.8 | 11.0 | 14.2 |
| codes | 44.5 ns, array with the balun and the LO buffers | 5.7 | 5.3 | 6.4 |
| quad | 13 ns, clock core with the array | 2.6 | 2.8 | 3.0 |
| cell | 25.3 ns, four measured and six idle cells | 2.2 | 2.2 | 2.6 |
| phase | 41 ns, clock core, one data_delay and the kit buffers | 2.1 | 1.9 | 1.8 |
| startup, two power-ups, nominal and on 8 mismatch samples at each corner and at typical with 1.08 V | 2 x 8 ns, clock core and line loads | up to 0.6 each | up to 0.6 each | up to 0.6 each |
| startup_held | 8 ns, clock core and line loads | under 0.25 | under 0.25 | under 0.25 |
| load | AC, array at full code | under 0.25 | not run | not run |
| ssb, 8 mismatch samples at typ | 72.3 ns each | 11.9 to 12.6 each | | |
| phase with the planted fault | 41 ns | 1.2 | 1.2 | 1.2 |
| quad_core, extracted clock core with the array (`signoff/clock_core.toml`) | 13 ns | 2.4 | 1.9, stopped with no edge | 2.4 |

The whole CI job ran 77 ngspice runs in 50.9 minutes of wall time and about 335 CPU minutes on 8 cores, against an aim of 60 and a budget of 75 minutes. The clock core's sign-off (layout, DRC, LVS, extraction, quad_core and the layout fault) took about 4 minutes of it, after the txdac run. The whole circuit holds about 1,590 MOS and the kit buffers, against the plan's 1,300, and a whole-circuit run at typical costs 11 to 13 CPU minutes. `make divider` sweeps up to 17 clock rates at the slow corner in about 3.3 CPU minutes, `make startup` runs both startup benches at 12 corners one at a time in about 12 minutes, and `make crossings` runs the block benches at the crossed corners (`doc/crossed_corners.md`). `make mismatch` runs 49 quad runs of about 4 CPU minutes each, and then eight cell runs. `make crossings CROSSING_BENCHES=cell` and the cell part of `make mismatch` ran the short-deck cell bench in about 4 CPU minutes a run (`doc/crossed_corners.md`, `doc/image_mismatch.md`).

## Files

| Folder | Contents |
|---|---|
| spice/ | One block a file |
| layout/ | The clock core's layout script, its KLayout device maker and its plot |
| benches/ | ngspice testbenches, the balun model, the logic front end and its code tables |
| rtl/ | Sign-magnitude retiming and thermometer decode |
| model/ | Spectrum measurement and plot, the cell bench's phasors and the array model |
| sizing/ | ngspice sweeps and the tables they write, and a study of a cell with the 25 % product in its power stage |
| signoff/ | Locked limits, configuration, open list |
| tests/ | Tests of the project's own code, and the planted faults |
| doc/ | Design review table, failure notes, plots |
