* channel skew bench: whole channel with A's top plates opening 30 ps late
* ==============================================================================
* channel_skew.sp  --  channel bench with A-B top-plate skew
* ==============================================================================

.include channel.sp

* ------------------------------------------------------------------------------
* Skew
* ------------------------------------------------------------------------------

* The load on A's switch-off line moves A's top-plate opening 29 ps later at
* tt (channel skew edge bench). A opens about 9 ps before B without it, so
* skew_ps reads about 20 ps. With --at skew_c=100f it reads 29 ps.
.param skew_c = 72f
xskew xchannel.xfollower.open_a vss cparasitic c={skew_c}

.save v(xchannel.clock)
.save v(xchannel.xfollower.boost_a_p) v(xchannel.xfollower.boost_a_n)
.save v(xchannel.xfollower.boost_b_p) v(xchannel.xfollower.boost_b_n)

* ------------------------------------------------------------------------------
* Top-plate openings
* ------------------------------------------------------------------------------

.csparam half = {vdd / 2}

.control
* Each opening against the clock edge that starts it, about 0.5 ns before
let count = 12
let open_a = vector(count)
let open_b = vector(count)
let failures = 0
let index = 0
while index < count
  let fall = index + 1
  let opened_a_p = -1
  let opened_a_n = -1
  let opened_b_p = -1
  let opened_b_n = -1
  meas tran opened_a_p when v(xchannel.xfollower.boost_a_p)=$&half fall=$&fall td=40n
  meas tran opened_a_n when v(xchannel.xfollower.boost_a_n)=$&half fall=$&fall td=40n
  meas tran opened_b_p when v(xchannel.xfollower.boost_b_p)=$&half fall=$&fall td=40n
  meas tran opened_b_n when v(xchannel.xfollower.boost_b_n)=$&half fall=$&fall td=40n
  let search_a = (opened_a_p + opened_a_n) / 2 - 1n
  let search_b = (opened_b_p + opened_b_n) / 2 - 1n
  let edge_a = -1
  let edge_b = -1
  meas tran edge_a when v(xchannel.clock)=$&half rise=1 td=$&search_a
  meas tran edge_b when v(xchannel.clock)=$&half rise=1 td=$&search_b
  if opened_a_p < 0 | opened_a_n < 0 | opened_b_p < 0 | opened_b_n < 0 | edge_a < 0 | edge_b < 0
    let failures = failures + 1
  end
  let open_a[index] = (opened_a_p + opened_a_n) / 2 - edge_a
  let open_b[index] = (opened_b_p + opened_b_n) / 2 - edge_b
  let index = index + 1
end

if failures > 0
  echo "error: $&failures of $&count openings or clock edges not found"
else
  let open_a_ns = mean(open_a) * 1e9
  let open_b_ns = mean(open_b) * 1e9
  let skew_ps = (mean(open_a) - mean(open_b)) * 1e12
  print open_a_ns
  print open_b_ns
  print skew_ps
end
.endc

.end
