rctune_block: one search of the tuning loop, its decision threshold, start-up, power-down and supply term

* part 0 runs the search from power-down, the start-up, both currents, the margin and the threshold
* at the search's code. part 1 runs the threshold at the replica code alone, and part 2 the
* threshold's change between 1.62 and 1.98 v at supply_code, on the same corner's models
.param part=0 supply_code=13 step_bound=0.1n
.csparam part={part}
.csparam supply_code={supply_code}
.csparam step_bound={step_bound}
.csparam vdd_value={vdd}

* supply, the rctune cell's own supply through an ammeter
vvdd vdd 0 {vdd}
vsense vdd vddtune 0

* bias block for the reference's gate line; the op-amp lines sink into vdd and the cmfb lines sit
* at an op-amp's level
* iref stands for the bandgap block's pmos output, whose 1 mohm to vdd adds about 1 ua that moves
* with the supply
iiref vdd iref 20u
riref vdd iref 1meg
vpdbias pdbias 0 0
xbias iref vdd vdd vdd vdd vdd cmc cmc cmc cmc cmc pdbias vdd 0 boclin_bias
vcmc cmc 0 1.1

* pd, reset and sample through buf_2 for their 1 ns edges. the code lines hold a rail through every
* run and come from sources. the control section sets levels, code and edges by alter, with no
* reload of the circuit
vpd pdsource 0 pwl(0 0 1 0)
vreset resetsource 0 pwl(0 {vdd} 1 {vdd})
vsample samplesource 0 pwl(0 0 1 0)
xbpd pdsource 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbreset resetsource 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
xbsample samplesource 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
vcode0 trial0 0 0
vcode1 trial1 0 0
vcode2 trial2 0 0
vcode3 trial3 0 0
vcode4 trial4 0 0

xdut iref trial0 trial1 trial2 trial3 trial4 reset sample decision pd vddtune 0 boclin_rctune

* the d pin of the logic's flop, 1.98 ff in the kit's liberty, and its wire
cflop decision 0 1.98f
cwire decision 0 20f

.include cells/boclin_bias.spice
.include cells/boclin_rctune.spice

* inner nodes of boclin_rctune, here and in the first lines of the control section alone
* the latch holds what power-down left in it when a run starts enabled. .ic holds it there through
* the operating point, since with a nodeset alone it settled midway at 1.62 v
.ic v(xdut.h)=0 v(xdut.hb)={vdd}
* loop break on the sense line from the replica resistor to the amplifier
vbreak xdut.fb xdut.vs dc 0 ac 0
ibreak 0 xdut.vs dc 0 ac 0

.control
set num_threads=1
option trtol=1
set ramp = "v(xdut.ramp)"
set level = "v(xdut.kvr)"
set sense = "v(xdut.vs)"
set feedback = "v(xdut.fb)"
save v(decision) i(vsense) i(vbreak) $ramp $level $sense $feedback

* every vector is made before the first analysis, so it lives in the const plot
let tper = 25e-9
let window = 8*tper
let release = 5e-9
let read_delay = 20e-9
let pd_fall = 100e-9
let pd_end = pd_fall + 1e-9
let vddv = vdd_value
let half = 0.5*vddv
let code_high = vddv
let set_code = 0
let set_bit = 0
let set_rest = 0
let set_level = 0
let trial_code = 16
let trial_window = window
let trial_release = release
let trial_horizon = 0
let trial_fall = 0
let trial_sample = 0
let trial_rise = 0
let trial_read = 0
let trial_stop = 0
let trial_decision = 0
let trial_crossing = 0
let read_failures = 0
let threshold_code = 0
let threshold_guess = 0
let threshold_spread = 0
let threshold_resolution = 0
let threshold_window = 0
let threshold_found = 0
let known_window = -1
let known_decision = 0
let bracket_low = 0
let bracket_high = 0
let bracket_width = 0
let low_known = 0
let high_known = 0
let bracket_moves = 0
let bracket_trials = 0
let moved = 0
let bisecting = 0
let end_trial = 0
let search_low = 0
let search_high = 32
let search_step = 16
let search_code = 0
let low_crossing = -1
let high_crossing = -1
let code_crossing = -1
let upper_crossing = -1
let slope = 0
let t_design = 0
let threshold_error = 0
let first_decision = 0
let ramp_start = 0
let ramp_settled = 0
let startup_error = 0
let pd_current = 0
let on_current = 0
let pd_ua = 0
let on_ua = 0
let low_window = 0
let low_crossing_time = 0
let low_found = 0
let high_crossing_time = 0
let supply_shift = 0
let supply_codes = 0
let ramp_shift = 0
let crossing = 0
let crossing_phase = 0
let margin = 0
let crossing_mhz = 0
let tv = 0
let ti = 0
let ib = 0

* the comparator decides from 0.1 ns before to 0.35 ns after the ramp crosses k vr at the corners,
* and from 0.3 ns before to 1.0 ns after over 20 samples at tt. the first bracket of a run spans
* 0.4 ns either side of 0.2 ns at a corner and 0.8 ns in a run of the threshold alone. a code moves
* the window by about 5.1 ns at tt, which places a first trial a code below a known crossing
let lag = 0.2e-9
let threshold_spread = 0.8e-9
let code_step = window/39

if part = 0
  * the first trial of the search from power-down: pd falls at pd_fall, then 80 periods of start-up
  * with reset high and one integration of the window
  alter @vpd[pwl] = [ 0 $&vddv $&pd_fall $&vddv $&pd_end 0 ]
  let trial_code = 16
  let trial_release = pd_fall + 80*tper
  .include benches/rctune_trial.inc
  meas tran pd_current avg i(vsense) from=10n to=90n
  meas tran ramp_start find $ramp at=$&trial_sample
  destroy all
  let first_decision = trial_decision

  * from here every run starts enabled and settled, reset high, with one integration of the window.
  * the start-up error below shows the first trial's ramp within 0.1% of a settled one, so the later
  * trials of the search need not repeat the start-up
  alter @vpd[pwl] = [ 0 0 1 0 ]
  let trial_release = release
  .include benches/rctune_trial.inc
  meas tran ramp_settled find $ramp at=$&trial_sample
  meas tran on_current avg i(vsense) from=1n to=4n
  destroy all
  let startup_error = 100*(ramp_start/ramp_settled - 1)
  echo "startup_error_pct = $&startup_error"
  let on_ua = 1e6*on_current
  echo "on_current_ua = $&on_ua"
  let pd_ua = 1e6*pd_current
  echo "pd_current_ua = $&pd_ua"

  * the search keeps a bit when the ramp passed k vr, and notes the crossings of the codes on each
  * side of the decision. the first decision is the one from power-down, its crossing the settled one
  let trial_decision = first_decision
  while search_step > 0.5
    if trial_decision > half
      let search_low = trial_code
      let low_crossing = trial_crossing
    else
      let search_high = trial_code
      let high_crossing = trial_crossing
    end
    let search_step = search_step/2
    if search_step > 0.5
      let trial_code = search_low + search_step
      .include benches/rctune_trial.inc
      destroy all
    end
  end
  let search_code = search_low
  echo "search_code = $&search_code"

  * window at which the decision changes at the search's code, around its crossing, and the window
  * per code from the crossings on each side. at either end of the bank a code that the search did
  * not try is integrated on a long transient
  let threshold_code = min(search_code, 30)
  let code_crossing = low_crossing
  let upper_crossing = high_crossing
  if search_code > 30.5
    let code_crossing = -1
    let upper_crossing = low_crossing
  end
  if search_low < 0.5
    let code_crossing = -1
  end
  let trial_release = release
  let trial_window = window
  let trial_horizon = release + 2*window
  if code_crossing < 0
    let trial_code = threshold_code
    .include benches/rctune_trial.inc
    destroy all
    let code_crossing = trial_crossing
  end
  if upper_crossing < 0
    let trial_code = threshold_code + 1
    .include benches/rctune_trial.inc
    destroy all
    let upper_crossing = trial_crossing
  end
  let slope = upper_crossing - code_crossing
  let threshold_guess = code_crossing + lag
  let threshold_spread = 0.4e-9
  let threshold_resolution = 0.01*slope
  let known_window = -1
  .include benches/rctune_threshold.inc
  let threshold_code = -1
  if threshold_found > 0.5
    let threshold_code = min(search_code, 30) + (window - threshold_window)/slope
  end
  * 13.5 is the synthesis's REPLICA_CODE
  let t_design = threshold_window + (13.5 - min(search_code, 30))*slope
  let threshold_error = 100*(window/t_design - 1)
  echo "threshold_code = $&threshold_code"
  echo "threshold_error_pct = $&threshold_error"
  echo "read_failures = $&read_failures"

  * phase margin of the v-to-i loop, settled with reset high
  let set_code = 16
  .include benches/set_code.inc
  alter @vreset[pwl] = [ 0 $&vddv 1 $&vddv ]
  alter vbreak acmag = 1
  ac dec 20 1e4 1e9
  let tv = -$sense/$feedback
  alter vbreak acmag = 0
  alter ibreak acmag = 1
  ac dec 20 1e4 1e9
  let ib = -i(vbreak)
  let ti = (1 - ib)/ib
  alter ibreak acmag = 0
  .include benches/margin.inc
  echo "rctune_pm_deg = $&margin"
  echo "rctune_ugf_mhz = $&crossing_mhz"
end

if part = 1
  * window at which the decision changes at code 13, and the window per code from the crossings of
  * codes 13 and 14. 13.5 is the synthesis's REPLICA_CODE
  alter @vpd[pwl] = [ 0 0 1 0 ]
  let trial_code = 14
  .include benches/rctune_trial.inc
  destroy all
  let upper_crossing = trial_crossing
  let trial_code = 13
  if upper_crossing > 0
    let trial_window = upper_crossing - code_step + lag
  end
  .include benches/rctune_trial.inc
  destroy all
  let code_crossing = trial_crossing
  let slope = upper_crossing - code_crossing
  let threshold_code = 13
  let threshold_guess = code_crossing + lag
  let threshold_resolution = 0.01*slope
  let known_window = trial_window
  let known_decision = trial_decision
  .include benches/rctune_threshold.inc
  let threshold_code = -1
  if threshold_found > 0.5
    let threshold_code = 13 + (window - threshold_window)/slope
  end
  let t_design = threshold_window + 0.5*slope
  let threshold_error = 100*(window/t_design - 1)
  echo "threshold_code = $&threshold_code"
  echo "threshold_error_pct = $&threshold_error"
  echo "read_failures = $&read_failures"
end

if part = 2
  * thresholds at supply_code at 1.62 and then at 1.98 v, each to 0.005 codes since the figure is
  * their difference, and the window per code from the crossings of supply_code and the next code
  * at 1.62 v
  alter @vpd[pwl] = [ 0 0 1 0 ]
  let vddv = 1.62
  let half = 0.5*vddv
  let code_high = vddv
  alter vvdd dc = $&vddv
  let trial_horizon = release + 1.5*window
  let trial_code = supply_code + 1
  .include benches/rctune_trial.inc
  destroy all
  let upper_crossing = trial_crossing
  let trial_horizon = 0
  let trial_code = supply_code
  if upper_crossing > 0
    let trial_window = upper_crossing - code_step + lag
  end
  .include benches/rctune_trial.inc
  destroy all
  let code_crossing = trial_crossing
  let slope = upper_crossing - code_crossing
  let threshold_code = supply_code
  let threshold_guess = code_crossing + lag
  let threshold_resolution = 0.005*slope
  let known_window = trial_window
  let known_decision = trial_decision
  .include benches/rctune_threshold.inc
  let low_window = threshold_window
  let low_crossing_time = code_crossing
  let low_found = threshold_found

  * the supply moves the comparator's lag far less than its offset does under mismatch, so the
  * second bracket is a quarter as wide around the first one's lag
  let vddv = 1.98
  let half = 0.5*vddv
  let code_high = vddv
  alter vvdd dc = $&vddv
  let trial_window = low_window
  .include benches/rctune_trial.inc
  destroy all
  let high_crossing_time = trial_crossing
  let threshold_guess = high_crossing_time + low_window - low_crossing_time
  let threshold_spread = 0.2e-9
  let known_window = low_window
  let known_decision = trial_decision
  .include benches/rctune_threshold.inc

  * the threshold rises in codes as its window falls. a threshold not found counts as the bank's
  * whole range. ramp_supply_shift_codes is the part that the ramp's own crossing of k vr shows
  let supply_shift = (low_window - threshold_window)/slope
  let supply_codes = abs(supply_shift)
  if threshold_found*low_found < 0.5
    let supply_codes = 32
  end
  let ramp_shift = (low_crossing_time - high_crossing_time)/slope
  echo "threshold_supply_shift_codes = $&supply_shift"
  echo "ramp_supply_shift_codes = $&ramp_shift"
  echo "threshold_supply_codes = $&supply_codes"
  echo "read_failures = $&read_failures"
end
.endc

.end
