* window at which the decision at threshold_code changes, bisected to threshold_resolution within
* threshold_spread either side of threshold_guess. a window already tried (known_window, with
* known_decision) narrows the bracket when it lies inside. a side that no trial has taken is tried
* at its end. where the decision does not change inside the bracket, the bracket moves out past
* that end, twice as wide, and its new end is tried before any bisection, four moves at most.
* threshold_found is 0 if the decision never changed, or if the guess or the resolution is not a
* time; the window is then the end reached
let trial_code = threshold_code
let trial_release = release
let trial_horizon = 0
let bracket_low = threshold_guess - threshold_spread
let bracket_high = threshold_guess + threshold_spread
let bracket_width = 2*threshold_spread
let low_known = 0
let high_known = 0
let bracket_moves = 0
let bracket_trials = 0
let moved = 0
let threshold_found = 0
if known_window > bracket_low
  if known_window < bracket_high
    if known_decision > half
      let bracket_high = known_window
      let high_known = 1
    else
      let bracket_low = known_window
      let low_known = 1
    end
  end
end

let bisecting = 0
if threshold_guess > 0
  if threshold_resolution > 0
    let bisecting = 1
  end
end
while bisecting > 0.5
  let end_trial = 0
  let trial_window = 0.5*(bracket_low + bracket_high)
  if bracket_high - bracket_low < threshold_resolution
    let moved = 1
  end
  if moved > 0.5
    if high_known < 0.5
      let end_trial = 1
      let trial_window = bracket_high
    else
      if low_known < 0.5
        let end_trial = -1
        let trial_window = bracket_low
      else
        let moved = 0
        if bracket_high - bracket_low < threshold_resolution
          let bisecting = 0
          let threshold_found = 1
        end
      end
    end
  end
  if bracket_moves > 3.5
    let bisecting = 0
  end
  if bracket_trials > 40
    let bisecting = 0
  end

  if bisecting > 0.5
    .include benches/rctune_trial.inc
    destroy all
    let bracket_trials = bracket_trials + 1
    if trial_decision > half
      if end_trial < -0.5
        let bracket_high = bracket_low
        let high_known = 1
        let bracket_width = 2*bracket_width
        let bracket_low = bracket_low - bracket_width
        let bracket_moves = bracket_moves + 1
        let moved = 1
      else
        let bracket_high = trial_window
        let high_known = 1
      end
    else
      if end_trial > 0.5
        let bracket_low = bracket_high
        let low_known = 1
        let bracket_width = 2*bracket_width
        let bracket_high = bracket_high + bracket_width
        let bracket_moves = bracket_moves + 1
        let moved = 1
      else
        let bracket_low = trial_window
        let low_known = 1
      end
    end
  end
end

let threshold_window = 0.5*(bracket_low + bracket_high)
if threshold_found < 0.5
  let threshold_window = bracket_high
  if high_known > 0.5
    let threshold_window = bracket_low
  end
end
