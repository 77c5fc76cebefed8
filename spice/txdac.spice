* txdac top level

.include clock_core.spice
.include dac_array.spice

.subckt txdac vdd vss clk_p clk_n sign_i sign_q
+ ti0 ti1 ti2 ti3 ti4 ti5 ti6 tq0 tq1 tq2 tq3 tq4 tq5 tq6 bi0 bi1 bi2 bq0 bq1 bq2
+ outp outn vcm
xcore vdd vss clk_p clk_n sign_i sign_q ip qp in qn clock_core
xarray vdd vss ti0 ti1 ti2 ti3 ti4 ti5 ti6 tq0 tq1 tq2 tq3 tq4 tq5 tq6 bi0 bi1 bi2 bq0 bq1 bq2
+ ip qp in qn outp outn vcm dac_array
.ends txdac
