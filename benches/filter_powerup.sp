filter_powerup: boclin from power-up through two code writes and its idle power
.include cells/boclin.spice

* the code written, which benches/filter_tran.py sets to that of filter_ac's search
.param code=12

* the outputs stay quiet for 5.6 us after the ramp (to 6.6 us), longer than the powerup row allows,
* so that a slow settling is seen. The tones run in benches/filter_tones.sp, beside this deck.
.param tramp=1u trelease=1.5u twrite=6.7u twrite2=6.9u tstop=7.2u

* steps set by truncation error alone, which lets them grow to 50 ns in the quiet window
.option trtol=0.1

* supply, references and adc, all from zero, so the transient starts from a circuit with no power
vsup vsupply 0 pwl(0 0 {tramp} {vdd})
rsup vsupply vdd 1
vvcm vcmsource 0 pwl(0 0 {tramp} 0.6)
rvcm vcmsource vcm 500
iiref vdd iref pwl(0 0 {tramp} 20u)
riref vdd iref 1meg
cadcp outp 0 1p
cadcn outn 0 1p

* mixer at its common mode, 200 ohm per side
vmixcm mixcm 0 pwl(0 0 {tramp} 0.6)
rmixp mixcm inp 200
rmixn mixcm inn 200

* logic inputs through buf_2, 1 ns edges, with data and wr 20 ns ahead of the clock and held
* until it falls. The complement of the code goes in first, so every code line must toggle on
* the second write.
vrst rstsource 0 dc 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
vwr wrsource 0 dc 0 pwl(0 0 {twrite-20n} 0 {twrite-19n} {vdd} {twrite+10n} {vdd} {twrite+11n} 0
+ {twrite2-20n} 0 {twrite2-19n} {vdd} {twrite2+10n} {vdd} {twrite2+11n} 0)
vclk clksource 0 dc 0 pwl(0 0 {twrite} 0 {twrite+1n} {vdd} {twrite+10n} {vdd} {twrite+11n} 0
+ {twrite2} 0 {twrite2+1n} {vdd} {twrite2+10n} {vdd} {twrite2+11n} 0)
vwd0 wdsource0 0 dc 0 pwl(0 0 {tramp} {vdd*(floor((31-code)/1)-2*floor((31-code)/2))} {twrite2-20n} {vdd*(floor((31-code)/1)-2*floor((31-code)/2))} {twrite2-19n} {vdd*(floor(code/1)-2*floor(code/2))})
vwd1 wdsource1 0 dc 0 pwl(0 0 {tramp} {vdd*(floor((31-code)/2)-2*floor((31-code)/4))} {twrite2-20n} {vdd*(floor((31-code)/2)-2*floor((31-code)/4))} {twrite2-19n} {vdd*(floor(code/2)-2*floor(code/4))})
vwd2 wdsource2 0 dc 0 pwl(0 0 {tramp} {vdd*(floor((31-code)/4)-2*floor((31-code)/8))} {twrite2-20n} {vdd*(floor((31-code)/4)-2*floor((31-code)/8))} {twrite2-19n} {vdd*(floor(code/4)-2*floor(code/8))})
vwd3 wdsource3 0 dc 0 pwl(0 0 {tramp} {vdd*(floor((31-code)/8)-2*floor((31-code)/16))} {twrite2-20n} {vdd*(floor((31-code)/8)-2*floor((31-code)/16))} {twrite2-19n} {vdd*(floor(code/8)-2*floor(code/16))})
vwd4 wdsource4 0 dc 0 pwl(0 0 {tramp} {vdd*(floor((31-code)/16)-2*floor((31-code)/32))} {twrite2-20n} {vdd*(floor((31-code)/16)-2*floor((31-code)/32))} {twrite2-19n} {vdd*(floor(code/16)-2*floor(code/32))})
xbrst rstsource 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xbwr wrsource 0 0 vdd vdd wr sky130_fd_sc_hd__buf_2
xbclk clksource 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbwd0 wdsource0 0 0 vdd vdd wdata0 sky130_fd_sc_hd__buf_2
xbwd1 wdsource1 0 0 vdd vdd wdata1 sky130_fd_sc_hd__buf_2
xbwd2 wdsource2 0 0 vdd vdd wdata2 sky130_fd_sc_hd__buf_2
xbwd3 wdsource3 0 0 vdd vdd wdata3 sky130_fd_sc_hd__buf_2
xbwd4 wdsource4 0 0 vdd vdd wdata4 sky130_fd_sc_hd__buf_2

* no calibration request and no power-down; the calibration that the release of rst_n starts
* waits for clk, whose first edge writes the code and ends it
vlow lowsource 0 0
xbcal lowsource 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbpd lowsource 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

xdut inp inn outp outn vcm iref clk rst_n wr wdata0 wdata1 wdata2 wdata3 wdata4 cal pd cal_done
+ code_out0 code_out1 code_out2 code_out3 code_out4 vdd 0 boclin

* host wires
cout0 code_out0 0 20f
cout1 code_out1 0 20f
cout2 code_out2 0 20f
cout3 code_out3 0 20f
cout4 code_out4 0 20f
cdone cal_done 0 20f

.csparam vdd_value={vdd}
.csparam written={code}
.csparam trelease={trelease}
.csparam twrite={twrite}
.csparam twrite2={twrite2}
.csparam tstop={tstop}

.control
set num_threads=1
save v(outp) v(outn) i(vsup) v(xdut.xfilter.line0) v(xdut.xfilter.line1) v(xdut.xfilter.line2) v(xdut.xfilter.line3) v(xdut.xfilter.line4)
tran 0.5n $&tstop 0 50n

* code lines at the banks after reset and after each write
let vhalf = vdd_value/2
let after_reset = (trelease+twrite)/2
let after_first = (twrite+twrite2)/2
let after_second = (twrite2+tstop)/2
meas tran reset0 find v(xdut.xfilter.line0) at=$&after_reset
meas tran reset1 find v(xdut.xfilter.line1) at=$&after_reset
meas tran reset2 find v(xdut.xfilter.line2) at=$&after_reset
meas tran reset3 find v(xdut.xfilter.line3) at=$&after_reset
meas tran reset4 find v(xdut.xfilter.line4) at=$&after_reset
meas tran first0 find v(xdut.xfilter.line0) at=$&after_first
meas tran first1 find v(xdut.xfilter.line1) at=$&after_first
meas tran first2 find v(xdut.xfilter.line2) at=$&after_first
meas tran first3 find v(xdut.xfilter.line3) at=$&after_first
meas tran first4 find v(xdut.xfilter.line4) at=$&after_first
meas tran second0 find v(xdut.xfilter.line0) at=$&after_second
meas tran second1 find v(xdut.xfilter.line1) at=$&after_second
meas tran second2 find v(xdut.xfilter.line2) at=$&after_second
meas tran second3 find v(xdut.xfilter.line3) at=$&after_second
meas tran second4 find v(xdut.xfilter.line4) at=$&after_second
let reset_code = 1*(reset0 gt vhalf) + 2*(reset1 gt vhalf) + 4*(reset2 gt vhalf) + 8*(reset3 gt vhalf) + 16*(reset4 gt vhalf)
let first_code = 1*(first0 gt vhalf) + 2*(first1 gt vhalf) + 4*(first2 gt vhalf) + 8*(first3 gt vhalf) + 16*(first4 gt vhalf)
let second_code = 1*(second0 gt vhalf) + 2*(second1 gt vhalf) + 4*(second2 gt vhalf) + 8*(second3 gt vhalf) + 16*(second4 gt vhalf)
let complement = 31 - written
let code_errors = (reset_code ne 12) + (first_code ne complement) + (second_code ne written)
echo "code = $&written"
echo "code_reset = $&reset_code"
echo "code_first = $&first_code"
echo "code_written = $&second_code"
echo "code_errors = $&code_errors"

* idle power at the written code
meas tran supply_current avg i(vsup) from=$&after_second to=$&tstop
let power = -supply_current*vdd_value*1e3
echo "power_mw = $&power"

set wr_singlescale
set wr_vecnames
let voutp = v(outp)
let voutn = v(outn)
wrdata powerup.txt voutp voutn
.endc
.end
