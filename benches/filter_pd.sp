filter_pd: boclin running, a code written, power-down during a calibration, then wake
.include benches/boclin_cosim.inc

* the register from its rtl in icarus, 0.3 ns for a flop's clock to output
.model boclin_tune_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/boclin_tune.vvp"] delay=0.3n

.param written=19

* the tuning logic is clocked, so the truncation tolerance is that of the calibration bench
.option trtol=1
.param tclk=25n tramp=0.2u trelease=0.5u
.param twrite={trelease+4*tclk} tcal={trelease+8*tclk} tpd={tcal+12*tclk} twake={tpd+1.5u}
.param tstop={twake+1u}

* supply, references and adc; the ip's own supply current flows through vip
vsup vsupply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vsupply vdd 1
vip vdd vdd_ip 0
vvcm vcmsource 0 dc 0.6 pwl(0 0 {tramp} 0.6)
rvcm vcmsource vcm 500
* iref stands for the bandgap block's pmos output, whose 1 mohm to vdd adds about 1 ua that moves
* with the supply
iiref vdd iref dc 20u pwl(0 0 {tramp} 20u)
riref vdd iref 1meg
cadcp outp 0 1p
cadcn outn 0 1p

* mixer at its common mode, 200 ohm per side
vmix mixcm 0 dc 0.6 pwl(0 0 {tramp} 0.6)
rmixp mixcm inp 200
rmixn mixcm inn 200

* 40 mhz reference, running from just before the release of rst_n and stopped while pd is high,
* and the host's lines, all through buf_2
vclkraw clkraw 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vclken clken 0 pwl(0 0 {trelease-2*tclk+5n} 0 {trelease-2*tclk+6n} 1 {tpd+2*tclk+5n} 1 {tpd+2*tclk+6n} 0 {twake-2*tclk+5n} 0 {twake-2*tclk+6n} 1)
bclk clksource 0 v = v(clkraw)*v(clken)
vrst rstsource 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
vwr wrsource 0 pwl(0 0 {twrite-20n} 0 {twrite-19n} {vdd} {twrite+5n} {vdd} {twrite+6n} 0)
vcal calsource 0 pwl(0 0 {tcal-20n} 0 {tcal-19n} {vdd} {tcal+2*tclk} {vdd} {tcal+2*tclk+1n} 0)
vpd pdsource 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd} {twake} {vdd} {twake+1n} 0)
vwd0 wdsource0 0 {vdd*(written-2*floor(written/2))}
vwd1 wdsource1 0 {vdd*(floor(written/2)-2*floor(written/4))}
vwd2 wdsource2 0 {vdd*(floor(written/4)-2*floor(written/8))}
vwd3 wdsource3 0 {vdd*(floor(written/8)-2*floor(written/16))}
vwd4 wdsource4 0 {vdd*(floor(written/16)-2*floor(written/32))}
xbclk clksource 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbrst rstsource 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xbwr wrsource 0 0 vdd vdd wr sky130_fd_sc_hd__buf_2
xbcal calsource 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbpd pdsource 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbwd0 wdsource0 0 0 vdd vdd wdata0 sky130_fd_sc_hd__buf_2
xbwd1 wdsource1 0 0 vdd vdd wdata1 sky130_fd_sc_hd__buf_2
xbwd2 wdsource2 0 0 vdd vdd wdata2 sky130_fd_sc_hd__buf_2
xbwd3 wdsource3 0 0 vdd vdd wdata3 sky130_fd_sc_hd__buf_2
xbwd4 wdsource4 0 0 vdd vdd wdata4 sky130_fd_sc_hd__buf_2

xdut inp inn outp outn vcm iref clk rst_n wr wdata0 wdata1 wdata2 wdata3 wdata4 cal pd cal_done
+ code_out0 code_out1 code_out2 code_out3 code_out4 vdd_ip 0 boclin_cosim

* host wires
cout0 code_out0 0 20f
cout1 code_out1 0 20f
cout2 code_out2 0 20f
cout3 code_out3 0 20f
cout4 code_out4 0 20f
cdone cal_done 0 20f

.csparam vdd_value={vdd}
.csparam written={written}
.csparam tclk={tclk}
.csparam tcal={tcal}
.csparam tpd={tpd}
.csparam twake={twake}
.csparam tstop={tstop}

.control
set num_threads=1
save v(outp) v(outn) i(vip) v(cal_done) v(xdut.xcontrol.loop_pd) v(xdut.xfilter.line0) v(xdut.xfilter.line1) v(xdut.xfilter.line2) v(xdut.xfilter.line3) v(xdut.xfilter.line4)
* the register's edges are events and the clock's corners are breakpoints, so the steps need
* only a loose bound
tran 0.2n $&tstop 0 5n

* code at the banks, cal_done and the loop after the write, in power-down and after wake
let vhalf = vdd_value/2
let at_write = tcal - 2*tclk
let at_pd = twake - 0.1u
let at_wake = twake + 0.5u
meas tran write0 find v(xdut.xfilter.line0) at=$&at_write
meas tran write1 find v(xdut.xfilter.line1) at=$&at_write
meas tran write2 find v(xdut.xfilter.line2) at=$&at_write
meas tran write3 find v(xdut.xfilter.line3) at=$&at_write
meas tran write4 find v(xdut.xfilter.line4) at=$&at_write
meas tran pd0 find v(xdut.xfilter.line0) at=$&at_pd
meas tran pd1 find v(xdut.xfilter.line1) at=$&at_pd
meas tran pd2 find v(xdut.xfilter.line2) at=$&at_pd
meas tran pd3 find v(xdut.xfilter.line3) at=$&at_pd
meas tran pd4 find v(xdut.xfilter.line4) at=$&at_pd
meas tran wake0 find v(xdut.xfilter.line0) at=$&at_wake
meas tran wake1 find v(xdut.xfilter.line1) at=$&at_wake
meas tran wake2 find v(xdut.xfilter.line2) at=$&at_wake
meas tran wake3 find v(xdut.xfilter.line3) at=$&at_wake
meas tran wake4 find v(xdut.xfilter.line4) at=$&at_wake
meas tran done_write find v(cal_done) at=$&at_write
meas tran done_pd find v(cal_done) at=$&at_pd
meas tran done_wake find v(cal_done) at=$&at_wake
meas tran loop_pd find v(xdut.xcontrol.loop_pd) at=$&at_pd
meas tran loop_wake find v(xdut.xcontrol.loop_pd) at=$&at_wake
let write_code = 1*(write0 gt vhalf) + 2*(write1 gt vhalf) + 4*(write2 gt vhalf) + 8*(write3 gt vhalf) + 16*(write4 gt vhalf)
let pd_code = 1*(pd0 gt vhalf) + 2*(pd1 gt vhalf) + 4*(pd2 gt vhalf) + 8*(pd3 gt vhalf) + 16*(pd4 gt vhalf)
let wake_code = 1*(wake0 gt vhalf) + 2*(wake1 gt vhalf) + 4*(wake2 gt vhalf) + 8*(wake3 gt vhalf) + 16*(wake4 gt vhalf)
let code_changed = (write_code ne written) + (pd_code ne written) + (wake_code ne written)
let done_errors = (done_write lt vhalf) + (done_pd gt vhalf) + (done_wake gt vhalf)
* the loop is off in power-down and runs the calibration again after wake
let restart_errors = (loop_pd lt vhalf) + (loop_wake gt vhalf)
echo "pd_code = $&pd_code"
echo "code_changed = $&code_changed"
echo "cal_done_errors = $&done_errors"
echo "restart_errors = $&restart_errors"

* supply current of the ip with pd high and the clock stopped, the reference's own current excluded,
* up to the clock's restart two periods before pd falls
let restart = twake - 2*tclk
let quiet = restart - 0.4u
meas tran pd_supply avg i(vip) from=$&quiet to=$&restart
let pd_current_ua = pd_supply*1e6
echo "pd_current_ua = $&pd_current_ua"

set wr_singlescale
set wr_vecnames
let voutp = v(outp)
let voutn = v(outn)
wrdata pd.txt voutp voutn
.endc
.end
