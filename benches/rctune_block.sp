rctune_block: one search of the tuning loop, its decision threshold, start-up and power-down

* logic timing, all edges on the 40 mhz clock; the control section sets these for each run
.param tper=25n window={8*tper}
.param pdlevel={vdd} tpd=100n r0={tpd+80*tper} w0={window}
.param c0=16

* supply, the rctune cell's own supply through an ammeter
vvdd vdd 0 {vdd}
vsense vdd vddtune 0

* bias block for the reference's gate line; the op-amp lines sink into vdd and the cmfb lines sit
* at an op-amp's level
* iref stands for the bandgap block's pmos output, whose 1 mohm to vdd adds about 1 ua that moves
* with the supply
iiref vdd iref 20u
riref vdd iref 1meg
vlow lowsource 0 0
xbpdbias lowsource 0 0 vdd vdd pdbias sky130_fd_sc_hd__buf_2
xbias iref vdd vdd vdd vdd vdd cmc cmc cmc cmc cmc pdbias vdd 0 boclin_bias
vcmc cmc 0 1.1

* logic inputs through buf_2, 1 ns edges. one integration of code c0 starts as reset falls at r0
* and ends as sample rises w0 later
vpd pdsource 0 pwl(0 {pdlevel} {tpd} {pdlevel} {tpd+1n} 0)
vreset resetsource 0 pwl(0 {vdd} {r0} {vdd} {r0+1n} 0)
vsample samplesource 0 pwl(0 0 {r0+w0} 0 {r0+w0+1n} {vdd})
vtrial0 trialsource0 0 {vdd*(c0-2*floor(c0/2))}
vtrial1 trialsource1 0 {vdd*(floor(c0/2)-2*floor(c0/4))}
vtrial2 trialsource2 0 {vdd*(floor(c0/4)-2*floor(c0/8))}
vtrial3 trialsource3 0 {vdd*(floor(c0/8)-2*floor(c0/16))}
vtrial4 trialsource4 0 {vdd*(floor(c0/16)-2*floor(c0/32))}

xbpd pdsource 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbreset resetsource 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
xbsample samplesource 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbtrial0 trialsource0 0 0 vdd vdd trial0 sky130_fd_sc_hd__buf_2
xbtrial1 trialsource1 0 0 vdd vdd trial1 sky130_fd_sc_hd__buf_2
xbtrial2 trialsource2 0 0 vdd vdd trial2 sky130_fd_sc_hd__buf_2
xbtrial3 trialsource3 0 0 vdd vdd trial3 sky130_fd_sc_hd__buf_2
xbtrial4 trialsource4 0 0 vdd vdd trial4 sky130_fd_sc_hd__buf_2

xdut iref trial0 trial1 trial2 trial3 trial4 reset sample decision pd vddtune 0 boclin_rctune

* the logic's flop on decision, and its wire
xflop 0 decision vdd 0 0 vdd vdd flopq sky130_fd_sc_hd__dfrtp_1
cwire decision 0 20f

* the latch holds what power-down left in it when a run starts enabled
.nodeset v(xdut.h)=0 v(xdut.hb)={vdd}

* loop break on the sense line from the replica resistor to the amplifier
vbreak xdut.fb xdut.vs dc 0 ac 0
ibreak 0 xdut.vs dc 0 ac 0

.include cells/boclin_bias.spice
.include cells/boclin_rctune.spice

.control
set num_threads=1
save v(decision) v(xdut.ramp) i(vsense) v(vdd)

* every vector is made before the first analysis, so it lives in the const plot
let tper = 25e-9
let window = 8*tper
let vddv = 0
let half = 0
let tpdv = 100e-9
let r0v = 0
let sk = 0
let tread = 0
let tstop = 0
let dec = 0
let read_failures = 0
let trial = 16
let step = 16
let k = 0
let code = 0
let upper = 0
let lo = 0
let hi = 0
let mid = 0
let n = 0
let t_code = 0
let t_upper = 0
let slope = 0
let t_design = 0
let threshold_code = 0
let threshold_error = 0
let ramp_start = 0
let ramp_settled = 0
let startup_error = 0
let pd_current = 0
let on_current = 0
let pd_ua = 0
let on_ua = 0
let crossing = 0
let crossing_phase = 0
let margin = 0
let crossing_mhz = 0
let tv = 0
let ti = 0
let ib = 0

* the first trial of the search from power-down: pd falls at tpd, then 80 periods of start-up with
* reset high and one integration of w0
let r0v = tpdv + 80*tper
op
let vddv = v(vdd)
let half = 0.5*vddv
destroy all
alterparam pdlevel = $&vddv
alterparam tpd = $&tpdv
alterparam r0 = $&r0v
alterparam w0 = $&window
alterparam c0 = $&trial
let sk = r0v + window
let tread = sk + 20e-9
let tstop = tread + 1e-9
reset
tran 0.5n $&tstop
let dec = -1
meas tran dec find v(decision) at=$&tread
meas tran ramp_start find v(xdut.ramp) at=$&sk
meas tran pd_current avg i(vsense) from=10n to=90n
destroy all

* from here every run starts enabled and settled, reset high, with one integration of w0. the
* start-up error below shows the first trial's ramp within 0.1% of a settled one, so the later
* trials of the search need not repeat the start-up
alterparam pdlevel = 0
let r0v = tper
alterparam r0 = $&r0v

* the ramp with the loop settled, at the first trial of the search
alterparam c0 = 16
let sk = r0v + window
let tstop = sk + 1e-9
reset
tran 0.5n $&tstop
meas tran ramp_settled find v(xdut.ramp) at=$&sk
meas tran on_current avg i(vsense) from=2n to=23n
destroy all
let startup_error = 100*(ramp_start/ramp_settled - 1)
echo "startup_error_pct = $&startup_error"
let on_ua = 1e6*on_current
echo "on_current_ua = $&on_ua"

* the search, keeping a bit when the ramp passed k vr, then trying the next one
let tread = r0v + window + 20e-9
let tstop = tread + 1e-9
while k < 5
  if dec < -0.5
    let read_failures = read_failures + 1
  end
  if dec < half
    let trial = trial - step
  end
  let step = step/2
  if step >= 1
    let trial = trial + step
  end
  let k = k + 1
  if k < 5
    alterparam c0 = $&trial
    reset
    tran 0.5n $&tstop
    let dec = -1
    meas tran dec find v(decision) at=$&tread
    destroy all
  end
end
let code = trial
echo "search_code = $&code"
let pd_ua = 1e6*pd_current
echo "pd_current_ua = $&pd_ua"

* window at which the decision changes, at the search's code and the next one. the bisection
* takes a 1 as a window too long, so a decision that does not rise with the window leaves both
* at the short end; threshold_code is then -1 and the error is that of the short end
let code = min(code, 30)
let upper = code + 1
let k = 0
while k < 2
  if k = 0
    alterparam c0 = $&code
  else
    alterparam c0 = $&upper
  end
  let lo = 0.9*window
  let hi = 1.1*window
  let n = 0
  while n < 12
    let mid = 0.5*(lo + hi)
    alterparam w0 = $&mid
    let tread = r0v + mid + 20e-9
    let tstop = tread + 1e-9
    reset
    tran 0.5n $&tstop
    let dec = -1
    meas tran dec find v(decision) at=$&tread
    if dec < -0.5
      let read_failures = read_failures + 1
    end
    if dec > half
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let n = n + 1
  end
  if k = 0
    let t_code = 0.5*(lo + hi)
  else
    let t_upper = 0.5*(lo + hi)
  end
  let k = k + 1
end
let slope = t_upper - t_code
* 13.5 is the synthesis's REPLICA_CODE
let t_design = t_code + (13.5 - code)*slope
let threshold_code = -1
if slope > 1e-12
  let threshold_code = code + (window - t_code)/slope
end
let threshold_error = 100*(window/t_design - 1)
echo "threshold_code = $&threshold_code"
echo "threshold_error_pct = $&threshold_error"
echo "read_failures = $&read_failures"

* phase margin of the v-to-i loop, settled with reset high
alterparam c0 = 16
reset
alter vbreak acmag = 1
ac dec 20 1e4 1e9
let tv = -v(xdut.vs)/v(xdut.fb)
alter vbreak acmag = 0
alter ibreak acmag = 1
ac dec 20 1e4 1e9
let ib = -i(vbreak)
let ti = (1 - ib)/ib
alter ibreak acmag = 0
.include benches/margin.inc
echo "rctune_pm_deg = $&margin"
echo "rctune_ugf_mhz = $&crossing_mhz"
.endc

.end
