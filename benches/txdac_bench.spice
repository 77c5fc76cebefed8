* Whole-circuit fixture
* A deck names its code table as benches/logic.spice asks.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/txdac.spice
.include balun.spice
.include logic.spice

.param lo_period={1/2.45e9}
.param clk_period={lo_period/2}
.param clk_edge=31.25p

* Set once so that the data change in the middle of a pulse at the cells at typical
.param bb_delay=1.158n

* Ramp both supplies
vdd vdd 0 pwl(0 0 1n {vdd})
vdig vdig 0 pwl(0 0 1n {vdig})

* Bench clock through 50 ohm, 25 ps 10-90 % edges
vclk_p clk_p_source 0 pulse(0 {vdd} 1n {clk_edge} {clk_edge} {clk_period/2-clk_edge} {clk_period})
rclk_p clk_p_source clk_p 50
vclk_n clk_n_source 0 pulse({vdd} 0 1n {clk_edge} {clk_edge} {clk_period/2-clk_edge} {clk_period})
rclk_n clk_n_source clk_n 50

* Baseband clock, locked to the bench clock
* Written as a PWL with a point at mid-swing on each edge, because the logic samples the clock only at
* time points and the breakpoint puts one exactly on the crossing.
vbbclk bbclk_source 0 pwl(0 0 {clk_edge/2} {vdig/2} {clk_edge} {vdig} {8*clk_period} {vdig}
+ {8*clk_period+clk_edge/2} {vdig/2} {8*clk_period+clk_edge} 0 {16*clk_period} 0) r=0 td={bb_delay}
rbbclk bbclk_source bbclk 50

* Driver and balun into 50 ohm
xdut vdd 0 clk_p clk_n sign_i sign_q ti0 ti1 ti2 ti3 ti4 ti5 ti6 tq0 tq1 tq2 tq3 tq4 tq5 tq6
+ bi0 bi1 bi2 bq0 bq1 bq2 outp outn vcm txdac
xbalun outp outn vcm rf balun
rload rf 0 50

