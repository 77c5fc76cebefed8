* Quadrature clock core

.include divider.spice
.include phase_selector.spice
.include lo_buffer.spice

.subckt clock_core vdd vss clk_p clk_n sign_i sign_q ip qp in qn
Xdiv vdd vss clk_p clk_n lo0 lo90 lo180 lo270 divider
Xsel vdd vss lo0 lo90 lo180 lo270 sign_i sign_q ip_sel qp_sel in_sel qn_sel phase_selector
Xbuf vdd vss ip_sel qp_sel in_sel qn_sel ip qp in qn lo_buffer
.ends clock_core
