.include build/rtl/boclin_tune.spice
.include cells/boclin_filter.spice

.subckt boclin inp inn outp outn vcm iref clk rst_n wr wdata0 wdata1 wdata2 wdata3 wdata4 vdd vss
xtune clk rst_n wr wdata0 wdata1 wdata2 wdata3 wdata4 code0 code1 code2 code3 code4 vdd vss boclin_tune
xfilter inp inn outp outn vcm iref code0 code1 code2 code3 code4 vdd vss boclin_filter

* code lines to the ten banks
ccode0 code0 vss 60f
ccode1 code1 vss 60f
ccode2 code2 vss 60f
ccode3 code3 vss 60f
ccode4 code4 vss 60f
.ends boclin
