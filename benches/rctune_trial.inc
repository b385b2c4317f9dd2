* one integration of trial_code: reset falls at trial_release, sample rises trial_window later and
* the decision is read read_delay after that. the transient runs on to trial_horizon if that is
* later, so that a slow ramp still crosses k vr in it. the caller destroys the plot
let set_code = trial_code
.include benches/set_code.inc
let trial_fall = trial_release + 1e-9
let trial_sample = trial_release + trial_window
let trial_rise = trial_sample + 1e-9
let trial_read = trial_sample + read_delay
let trial_stop = max(trial_read, trial_horizon) + 1e-9
alter @vreset[pwl] = [ 0 $&vddv $&trial_release $&vddv $&trial_fall 0 ]
alter @vsample[pwl] = [ 0 0 $&trial_sample 0 $&trial_rise $&vddv ]
tran $&step_bound $&trial_stop 0 $&step_bound

* a read fails when the measure does or the line sits between the rails
let trial_decision = -1
meas tran trial_decision find v(decision) at=$&trial_read
if trial_decision < -0.5
  let read_failures = read_failures + 1
else
  if abs(trial_decision - half) < 0.4*vddv
    let read_failures = read_failures + 1
  end
end

* the integration's own crossing of k vr from the release, with no comparator in it
let trial_crossing = -1
meas tran trial_crossing when $ramp=$level cross=1 from=$&trial_release
if trial_crossing > 0
  let trial_crossing = trial_crossing - trial_release
end
