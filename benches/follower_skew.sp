* follower skew bench: held samples against a later top-plate edge
* ==============================================================================
* follower_skew.sp  --  top-plate edge moved 20 ps, held samples compared
* ==============================================================================

.param skew_c   = 0

.include follower_setup.sp

* Extra load on the hold-window line, zero in the first run. The second run
* sizes it for a top-plate edge 20 ps later.
xskew x1.window_n vss cparasitic c={skew_c}

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.csparam half    = {vdd / 2}
.csparam swing   = {2 * vpeak}
.csparam tone    = {fin}

.control
save v(clk) v(topa_p) v(topa_n) v(topb_p) v(topb_n)
+ v(x1.boost_a_p) v(x1.boost_a_n) v(x1.boost_b_p) v(x1.boost_b_n)

let first_kept = 2
let count = 32
set run = 1
while $run < 3
  if $run = 2
    alterparam skew_c = 3.7f
    reset
  end
  tran 5p 268n 0 10p

  * Same sample timing as follower.sp
  let held_run = vector(count)
  let open_run = vector(count)
  let failures = 0
  let sample = first_kept
  while sample < first_kept + count
    let index = sample - first_kept
    let search = 1.5n + 8n * sample
    let edge = -1
    let opened_p = -1
    let opened_n = -1
    meas tran edge when v(clk)=$&half rise=1 td=$&search
    if sample % 2 = 0
      meas tran opened_p when v(x1.boost_a_p)=$&half fall=1 td=$&edge
      meas tran opened_n when v(x1.boost_a_n)=$&half fall=1 td=$&edge
    else
      meas tran opened_p when v(x1.boost_b_p)=$&half fall=1 td=$&edge
      meas tran opened_n when v(x1.boost_b_n)=$&half fall=1 td=$&edge
    end
    if edge < 0 | opened_p < edge | opened_n < edge
      let failures = failures + 1
    end
    let read = edge + 0.9n
    if sample % 2 = 0
      meas tran plate_p find v(topa_p) at=$&read
      meas tran plate_n find v(topa_n) at=$&read
    else
      meas tran plate_p find v(topb_p) at=$&read
      meas tran plate_n find v(topb_n) at=$&read
    end
    let held_run[$&index] = plate_p - plate_n
    let open_run[$&index] = (opened_p + opened_n) / 2 - edge
    let sample = sample + 1
  end
  if failures > 0
    echo "error: run $run has $&failures samples without a clock edge or a top-plate opening"
  end
  let next = $run + 1
  set run = "$&next"
end

* The first run is plot tran1 and the second tran2
let shift = tran2.open_run - tran1.open_run
let change = abs(tran2.held_run - tran1.held_run)
let total_failures = tran1.failures + tran2.failures

* Gain from a sine fit of the first run, 15 cycles in 32 samples
let angle = 2 * pi * 15 * vector(count) / count
let in_phase = 2 * mean(tran1.held_run * sin(angle))
let quadrature = 2 * mean(tran1.held_run * cos(angle))
let gain = sqrt(in_phase * in_phase + quadrature * quadrature) / swing

if total_failures > 0
  echo "error: skew runs incomplete"
else
  let edge_shift_ps = mean(shift) * 1e12
  let held_shift_mv = maximum(change) * 1000
  * Steepest input slope, with the measured shift in place of the nominal 20 ps
  let slope_limit_mv = 0.1 * swing * 2 * pi * tone * mean(shift) * gain * 1000
  let follower_gain = gain
  print edge_shift_ps
  print held_shift_mv
  print slope_limit_mv
  print follower_gain
end
.endc

.end
