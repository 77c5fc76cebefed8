startup_held: clock core started in the state where both halves of each latch are equal

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/clock_core.spice

.param lo_period={1/2.45e9}
.param clk_period={lo_period/2}
.param clk_edge=31.25p

* Supplies up, clock running
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
vclk_p clk_p_source 0 pulse(0 {vdd} 0 {clk_edge} {clk_edge} {clk_period/2-clk_edge} {clk_period})
rclk_p clk_p_source clk_p 50
vclk_n clk_n_source 0 pulse({vdd} 0 0 {clk_edge} {clk_edge} {clk_period/2-clk_edge} {clk_period})
rclk_n clk_n_source clk_n 50

* Signs held at 0 through kit buffers on vdig
xbuf_sign_i sign_i 0 vdig 0 sg13g2_buf_4
xbuf_sign_q sign_q 0 vdig 0 sg13g2_buf_4

* Clock core
xcore vdd 0 clk_p clk_n sign_i sign_q ip qp in qn clock_core

* LO lines, 110 fF each in three sections
.include startup_lines.spice
xlip ip 0 startup_line
xlqp qp 0 startup_line
xlin in 0 startup_line
xlqn qn 0 startup_line

* Master halves both high and slave halves both low, the state that a power-up can leave
.ic v(xcore.xdiv.mp)={vdd} v(xcore.xdiv.mn)={vdd} v(xcore.xdiv.sp)=0 v(xcore.xdiv.sn)=0

.control
set num_threads=1
save v(vdd) v(xcore.lo0) v(ip) v(qp) v(in) v(qn)
tran 1p 8n 0 5p
echo startup_held: transient done
wrdata startup_held.txt v(vdd) v(xcore.lo0) v(ip) v(qp) v(in) v(qn)
quit 0
.endc
.end
