* Baseband logic with kit buffers
* A deck drives the nodes vdig and bbclk, and names its code table from build/codes in one line, for example
* .model logic_codes d_state(state_file="$ROOT/build/codes/ssb.txt" clk_delay=10p reset_delay=10p)

* Sample the baseband clock
.model logic_clock_in adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=1p fall_delay=1p)
alogic_clock [bbclk] [logic_clk] logic_clock_in
.model logic_invert d_inverter(rise_delay=1p fall_delay=1p)
alogic_clock_bar logic_clk logic_clk_bar logic_invert

* Step the code table on falling edges
* Row n after the two reset rows reaches the lines just after rising bbclk edge n + 4, counted from the
* first. The deck names the table because ngspice lowers the case of a string parameter, path included.
alogic_codes NULL logic_clk_bar NULL
+ [logic_rst_n logic_i6 logic_i5 logic_i4 logic_i3 logic_i2 logic_i1 logic_i0
+  logic_q6 logic_q5 logic_q4 logic_q3 logic_q2 logic_q1 logic_q0] logic_codes

* Retime and decode in Icarus
.model logic_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/txdac_logic.vvp"] delay=10p)
alogic
+ [logic_clk logic_rst_n logic_i6 logic_i5 logic_i4 logic_i3 logic_i2 logic_i1 logic_i0
+  logic_q6 logic_q5 logic_q4 logic_q3 logic_q2 logic_q1 logic_q0]
+ [logic_sign_i logic_sign_q logic_ti6 logic_ti5 logic_ti4 logic_ti3 logic_ti2 logic_ti1 logic_ti0
+  logic_tq6 logic_tq5 logic_tq4 logic_tq3 logic_tq2 logic_tq1 logic_tq0
+  logic_bi2 logic_bi1 logic_bi0 logic_bq2 logic_bq1 logic_bq0] logic_rtl

* Convert to levels at the buffer inputs
.model logic_levels dac_bridge(out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=20p t_fall=20p)
alogic_levels
+ [logic_sign_i logic_sign_q logic_ti6 logic_ti5 logic_ti4 logic_ti3 logic_ti2 logic_ti1 logic_ti0
+  logic_tq6 logic_tq5 logic_tq4 logic_tq3 logic_tq2 logic_tq1 logic_tq0
+  logic_bi2 logic_bi1 logic_bi0 logic_bq2 logic_bq1 logic_bq0]
+ [logic_a_sign_i logic_a_sign_q logic_a_ti6 logic_a_ti5 logic_a_ti4 logic_a_ti3 logic_a_ti2 logic_a_ti1 logic_a_ti0
+  logic_a_tq6 logic_a_tq5 logic_a_tq4 logic_a_tq3 logic_a_tq2 logic_a_tq1 logic_a_tq0
+  logic_a_bi2 logic_a_bi1 logic_a_bi0 logic_a_bq2 logic_a_bq1 logic_a_bq0] logic_levels

* Buffer every line from vdig
xlogic_sign_i sign_i logic_a_sign_i vdig 0 sg13g2_buf_4
xlogic_sign_q sign_q logic_a_sign_q vdig 0 sg13g2_buf_4
xlogic_ti0 ti0 logic_a_ti0 vdig 0 sg13g2_buf_4
xlogic_ti1 ti1 logic_a_ti1 vdig 0 sg13g2_buf_4
xlogic_ti2 ti2 logic_a_ti2 vdig 0 sg13g2_buf_4
xlogic_ti3 ti3 logic_a_ti3 vdig 0 sg13g2_buf_4
xlogic_ti4 ti4 logic_a_ti4 vdig 0 sg13g2_buf_4
xlogic_ti5 ti5 logic_a_ti5 vdig 0 sg13g2_buf_4
xlogic_ti6 ti6 logic_a_ti6 vdig 0 sg13g2_buf_4
xlogic_tq0 tq0 logic_a_tq0 vdig 0 sg13g2_buf_4
xlogic_tq1 tq1 logic_a_tq1 vdig 0 sg13g2_buf_4
xlogic_tq2 tq2 logic_a_tq2 vdig 0 sg13g2_buf_4
xlogic_tq3 tq3 logic_a_tq3 vdig 0 sg13g2_buf_4
xlogic_tq4 tq4 logic_a_tq4 vdig 0 sg13g2_buf_4
xlogic_tq5 tq5 logic_a_tq5 vdig 0 sg13g2_buf_4
xlogic_tq6 tq6 logic_a_tq6 vdig 0 sg13g2_buf_4
xlogic_bi0 bi0 logic_a_bi0 vdig 0 sg13g2_buf_4
xlogic_bi1 bi1 logic_a_bi1 vdig 0 sg13g2_buf_4
xlogic_bi2 bi2 logic_a_bi2 vdig 0 sg13g2_buf_4
xlogic_bq0 bq0 logic_a_bq0 vdig 0 sg13g2_buf_4
xlogic_bq1 bq1 logic_a_bq1 vdig 0 sg13g2_buf_4
xlogic_bq2 bq2 logic_a_bq2 vdig 0 sg13g2_buf_4
