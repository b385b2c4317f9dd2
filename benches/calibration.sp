calibration: the tuning register and its loop from reset through one calibration
.include benches/boclin_cosim.inc

* the register from its rtl in icarus, 0.3 ns for a flop's clock to output
.model boclin_tune_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/boclin_tune.vvp"] delay=0.3n

.param tclk=25n trelease=100n tstop={trelease+134*tclk}

* at the default truncation tolerance the steps across the clock edges reach 0.5 ns, and the
* kit flops (a count that jumped at ff_cold) and the loop's latch (a decision lost at ss_hot,
* right with 0.1 ns steps) then resolved wrongly. Between the edges only the ramps move, so the
* steps may grow to 2 ns there
.option trtol=1

* supply and reference
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
* iref stands for the bandgap block's pmos output, whose 1 mohm to vdd adds about 1 ua that moves
* with the supply
iiref vdd iref 20u
riref vdd iref 1meg

* the bias block holds the reference diode
xbias iref ib1 ib2 ib3 ib4 ib5 cmc1 cmc2 cmc3 cmc4 cmc5 pd vdd 0 boclin_bias

* logic inputs through buf_2, 1 ns edges
vrst rstsource 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
vclk clksource 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vlow lowsource 0 0
xbrst rstsource 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xbclk clksource 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbwr lowsource 0 0 vdd vdd wr sky130_fd_sc_hd__buf_2
xbcal lowsource 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbpd lowsource 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbwd lowsource 0 0 vdd vdd wdata sky130_fd_sc_hd__buf_2

xcontrol iref clk rst_n wr wdata wdata wdata wdata wdata cal pd code0 code1 code2 code3 code4
+ code_out0 code_out1 code_out2 code_out3 code_out4 cal_done vdd 0 boclin_control_cosim

* code lines, the filter's 600 um line and 68 ff of switch gate per unit weight in the ten banks
rw_code0 code0 line0 60
rw_code1 code1 line1 60
rw_code2 code2 line2 60
rw_code3 code3 line3 60
rw_code4 code4 line4 60
cline0 line0 0 {140f+1*68f}
cline1 line1 0 {140f+2*68f}
cline2 line2 0 {140f+4*68f}
cline3 line3 0 {140f+8*68f}
cline4 line4 0 {140f+16*68f}

* host wires
cout0 code_out0 0 20f
cout1 code_out1 0 20f
cout2 code_out2 0 20f
cout3 code_out3 0 20f
cout4 code_out4 0 20f
cdone cal_done 0 20f

.csparam vdd_value={vdd}
.csparam tclk={tclk}
.csparam trelease={trelease}
.csparam tstop={tstop}

.control
set num_threads=1
save v(cal_done) v(line0) v(line1) v(line2) v(line3) v(line4)
tran 0.5n $&tstop 0 2n

* periods from the release of reset to the load, and the code at the banks
let vhalf = vdd_value/2
meas tran done_at when v(cal_done)=$&vhalf rise=1
let cal_cycles = ceil((done_at - trelease)/tclk)
let after = tstop - tclk
meas tran bit0 find v(line0) at=$&after
meas tran bit1 find v(line1) at=$&after
meas tran bit2 find v(line2) at=$&after
meas tran bit3 find v(line3) at=$&after
meas tran bit4 find v(line4) at=$&after
let cal_code = 1*(bit0 gt vhalf) + 2*(bit1 gt vhalf) + 4*(bit2 gt vhalf) + 8*(bit3 gt vhalf) + 16*(bit4 gt vhalf)
echo "cal_code = $&cal_code"
echo "cal_cycles = $&cal_cycles"

.endc
.end
