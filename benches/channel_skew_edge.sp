* channel skew edge bench: A's top-plate opening against a load on open_a
* ==============================================================================
* channel_skew_edge.sp  --  sizes the A-side skew load of the channel
* ==============================================================================

.param skew_c   = 0
.param load     = 72f

.include follower_setup.sp

* Extra load on A's switch-off line, zero in the first run
xskew x1.open_a vss cparasitic c={skew_c}

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.csparam half      = {vdd / 2}
.csparam skew_load = {load}

.control
save v(clk) v(x1.boost_a_p) v(x1.boost_a_n) v(x1.boost_b_p) v(x1.boost_b_n)

* Samples 2 and 4 are A's, sample 3 is B's
let first = 2
let count = 3
set run = 1
while $run < 3
  if $run = 2
    alterparam skew_c = $&skew_load
    reset
  end
  tran 5p 38n 0 10p

  let open_run = vector(count)
  let failures = 0
  let sample = first
  while sample < first + count
    let index = sample - first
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
let total_failures = tran1.failures + tran2.failures

if total_failures > 0
  echo "error: skew runs incomplete"
else
  let open_a_ns = (tran1.open_run[0] + tran1.open_run[2]) / 2 * 1e9
  let open_b_ns = tran1.open_run[1] * 1e9
  let shift_a_ps = (shift[0] + shift[2]) / 2 * 1e12
  let shift_b_ps = shift[1] * 1e12
  print open_a_ns
  print open_b_ns
  print shift_a_ps
  print shift_b_ps
end
.endc

.end
