* phase margin of the loop gain from the two injections, in this plot
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossing when loop_mag=1 fall=last
meas ac crossing_phase find loop_phase at=crossing
let margin = 180 + crossing_phase
let crossing_mhz = crossing/1e6
