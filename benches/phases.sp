* phases bench: top-plate switch opening after the sampling clock edge
* ==============================================================================
* phases.sp  --  follower phase timing into two sub-SAR DACs, four samples
* ==============================================================================

* The follower bench judges the same opening over 32 samples of the tone in
* about 8 minutes; this one takes four samples, two from each sub-SAR, so
* that a row on the phase timing can run at every corner in CI quickly. It
* also reads each sub-SAR's top plates 0.9 ns after the edge that starts its
* reset, the end of the reset phase before clk falls: the difference of the
* two plates is what the next sample inherits, and the larger plate voltage
* is printed beside it.

.include follower_setup.sp

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.csparam half   = {vdd / 2}
.csparam upper  = {0.9 * vdd}

.option abstol=1e-10 chgtol=1e-13

.control
save v(clk) v(x1.gate_a) v(x1.gate_b) v(topa_p) v(topa_n) v(topb_p) v(topb_n)
+ v(x1.boost_a_p) v(x1.boost_a_n) v(x1.boost_b_p) v(x1.boost_b_n)
tran 100p 46n 0 20p

* Samples fall on the clock edges at 2 ns + 8 ns k, A on even k; samples 2
* to 5 are timed.
let open_worst = 0
let plate_worst = 0
let plate_diff_worst = 0
let failures = 0
let sample = 2
while sample < 6
  let search = 1.5n + 8n * sample
  let edge = -1
  let opened_p = -1
  let opened_n = -1
  let closing = -1
  let reset_edge = -1
  let plate_p = 10
  let plate_n = -10
  let reset_search = search - 2n
  meas tran edge when v(clk)=$&half rise=1 td=$&search
  meas tran reset_edge when v(clk)=$&half rise=1 td=$&reset_search
  let reset_end = reset_edge + 0.9n
  if sample % 2 = 0
    meas tran plate_p find v(topa_p) at=$&reset_end
    meas tran plate_n find v(topa_n) at=$&reset_end
    meas tran closing when v(x1.gate_a)=$&upper fall=1 td=$&edge
    meas tran opened_p when v(x1.boost_a_p)=$&half fall=1 td=$&edge
    meas tran opened_n when v(x1.boost_a_n)=$&half fall=1 td=$&edge
  else
    meas tran plate_p find v(topb_p) at=$&reset_end
    meas tran plate_n find v(topb_n) at=$&reset_end
    meas tran closing when v(x1.gate_b)=$&upper fall=1 td=$&edge
    meas tran opened_p when v(x1.boost_b_p)=$&half fall=1 td=$&edge
    meas tran opened_n when v(x1.boost_b_n)=$&half fall=1 td=$&edge
  end
  if abs(plate_p) > plate_worst
    let plate_worst = abs(plate_p)
  end
  if abs(plate_n) > plate_worst
    let plate_worst = abs(plate_n)
  end
  if abs(plate_p - plate_n) > plate_diff_worst
    let plate_diff_worst = abs(plate_p - plate_n)
  end
  if edge < 0 | reset_edge < 0 | closing < edge | opened_p < closing | opened_n < closing
    let failures = failures + 1
  end
  let opened = opened_p
  if opened_n > opened_p
    let opened = opened_n
  end
  let open_time = opened - edge
  if open_time > open_worst
    let open_worst = open_time
  end
  let sample = sample + 1
end

if failures > 0
  echo "error: $&failures samples without a clock edge or a top-plate opening"
else
  let top_open_ns = open_worst * 1e9
  let reset_plate_mv = plate_worst * 1e3
  let reset_diff_mv = plate_diff_worst * 1e3
  print top_open_ns
  print reset_diff_mv
  print reset_plate_mv
end
.endc

.end
