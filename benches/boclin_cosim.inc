.include build/rtl/boclin_tune_cosim.spice
.include cells/boclin_filter.spice

* register's bridges, the deck's model boclin_tune_rtl between them
.model boclin_tune_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model boclin_tune_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n

* boclin_control with the register from its rtl; each line as in cells/boclin_control.spice
.subckt boclin_control_cosim iref clk rst_n wr wdata0 wdata1 wdata2 wdata3 wdata4 cal pd code0 code1 code2 code3 code4
+ code_out0 code_out1 code_out2 code_out3 code_out4 cal_done vdd vss
xtune clk rst_n wr wdata0 wdata1 wdata2 wdata3 wdata4 cal pd held ref_ok code0 code1 code2 code3 code4
+ code_out0 code_out1 code_out2 code_out3 code_out4 cal_done trial0 trial1 trial2 trial3 trial4 ramp_reset sample
+ loop_pd vdd vss boclin_tune_cosim
xloop iref trial0 trial1 trial2 trial3 trial4 ramp_reset sample decision loop_pd vdd vss boclin_rctune
xrefcheck iref loop_pd ref_ok vdd vss boclin_refcheck

* the decision loads a kit flop, as it loads kit gates in the gate netlist. The flop takes it on
* the falling edge, half a period after sample rose, so that the rtl has it before the rising
* edge on which the gate netlist uses it
xhold clk decision rst_n vss vss vdd vdd held sky130_fd_sc_hd__dfrtn_1

* loop lines, the loop sits beside the register
cw_trial0 trial0 vss 20f
cw_trial1 trial1 vss 20f
cw_trial2 trial2 vss 20f
cw_trial3 trial3 vss 20f
cw_trial4 trial4 vss 20f
cw_ramp_reset ramp_reset vss 20f
cw_sample sample vss 20f
cw_decision decision vss 20f
cw_loop_pd loop_pd vss 20f
cw_ref_ok ref_ok vss 20f
.ends boclin_control_cosim

* boclin with that control; each line as in cells/boclin.spice
.subckt boclin_cosim inp inn outp outn vcm iref clk rst_n wr wdata0 wdata1 wdata2 wdata3 wdata4 cal pd cal_done
+ code_out0 code_out1 code_out2 code_out3 code_out4 vdd vss
xcontrol iref clk rst_n wr wdata0 wdata1 wdata2 wdata3 wdata4 cal pd code0 code1 code2 code3 code4
+ code_out0 code_out1 code_out2 code_out3 code_out4 cal_done vdd vss boclin_control_cosim
xfilter inp inn outp outn vcm iref code0 code1 code2 code3 code4 pd vdd vss boclin_filter

* code lines to the ten banks
ccode0 code0 vss 60f
ccode1 code1 vss 60f
ccode2 code2 vss 60f
ccode3 code3 vss 60f
ccode4 code4 vss 60f
.ends boclin_cosim
