.include cells/boclin_control.spice
.include cells/boclin_filter.spice

.subckt boclin inp inn outp outn vcm iref clk rst_n wr wdata0 wdata1 wdata2 wdata3 wdata4 cal pd cal_done
+ code_out0 code_out1 code_out2 code_out3 code_out4 vdd vss
xcontrol iref clk rst_n wr wdata0 wdata1 wdata2 wdata3 wdata4 cal pd code0 code1 code2 code3 code4
+ code_out0 code_out1 code_out2 code_out3 code_out4 cal_done vdd vss boclin_control
xfilter inp inn outp outn vcm iref code0 code1 code2 code3 code4 pd vdd vss boclin_filter

* code lines to the ten banks
ccode0 code0 vss 60f
ccode1 code1 vss 60f
ccode2 code2 vss 60f
ccode3 code3 vss 60f
ccode4 code4 vss 60f
.ends boclin
