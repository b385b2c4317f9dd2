.include build/rtl/boclin_tune.spice

.subckt boclin_control iref clk rst_n wr wdata0 wdata1 wdata2 wdata3 wdata4 cal pd code0 code1 code2 code3 code4
+ code_out0 code_out1 code_out2 code_out3 code_out4 cal_done vdd vss
xtune clk rst_n wr wdata0 wdata1 wdata2 wdata3 wdata4 cal pd decision ref_ok code0 code1 code2 code3 code4
+ code_out0 code_out1 code_out2 code_out3 code_out4 cal_done trial0 trial1 trial2 trial3 trial4 ramp_reset sample
+ loop_pd vdd vss boclin_tune
xloop iref trial0 trial1 trial2 trial3 trial4 ramp_reset sample decision loop_pd vdd vss boclin_rctune
xrefcheck iref loop_pd ref_ok vdd vss boclin_refcheck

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
.ends boclin_control
