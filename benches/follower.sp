* follower bench: held follower output for a coherent tone
* ==============================================================================
* follower.sp  --  follower into two sub-SAR DACs, coherent tone
* ==============================================================================

.param sink_w   = 20u
.param sink_l   = 0.5u
.param fol_w    = 30u
.param fol_l    = 0.3u

.include follower_setup.sp

* ------------------------------------------------------------------------------
* Replicas
* ------------------------------------------------------------------------------

* Sink replicas copy the gate and drain of each sink, so their current is the
* sink current without loading the follower. Sizes must match the schematic.
egate_p    replica_gate_p  0 x1.sink_p 0 1
egate_n    replica_gate_n  0 x1.sink_n 0 1
edrain_p   replica_drive_p 0 x1.out_p  0 1
edrain_n   replica_drive_n 0 x1.out_n  0 1
vsense_p   replica_drive_p replica_drain_p 0
vsense_n   replica_drive_n replica_drain_n 0
xreplica_p replica_drain_p replica_gate_p vss vss sg13_lv_nmos w={sink_w} l={sink_l}
+ as={sink_w * 0.34u} ad={sink_w * 0.34u} ps={2 * (sink_w + 0.34u)} pd={2 * (sink_w + 0.34u)}
xreplica_n replica_drain_n replica_gate_n vss vss sg13_lv_nmos w={sink_w} l={sink_l}
+ as={sink_w * 0.34u} ad={sink_w * 0.34u} ps={2 * (sink_w + 0.34u)} pd={2 * (sink_w + 0.34u)}

* Unloaded follower replicas give the settled output for the present gate
* voltage and sink bias.
ehold_p    settled_gate_p 0 x1.hold_p 0 1
ehold_n    settled_gate_n 0 x1.hold_n 0 1
xsettled_p vdd settled_gate_p settled_p vss sg13_lv_nmos w={fol_w} l={fol_l}
+ as={fol_w * 0.34u} ad={fol_w * 0.34u} ps={2 * (fol_w + 0.34u)} pd={2 * (fol_w + 0.34u)}
xsettled_n vdd settled_gate_n settled_n vss sg13_lv_nmos w={fol_w} l={fol_l}
+ as={fol_w * 0.34u} ad={fol_w * 0.34u} ps={2 * (fol_w + 0.34u)} pd={2 * (fol_w + 0.34u)}
xsettled_sink_p settled_p replica_gate_p vss vss sg13_lv_nmos w={sink_w} l={sink_l}
+ as={sink_w * 0.34u} ad={sink_w * 0.34u} ps={2 * (sink_w + 0.34u)} pd={2 * (sink_w + 0.34u)}
xsettled_sink_n settled_n replica_gate_n vss vss sg13_lv_nmos w={sink_w} l={sink_l}
+ as={sink_w * 0.34u} ad={sink_w * 0.34u} ps={2 * (sink_w + 0.34u)} pd={2 * (sink_w + 0.34u)}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.csparam half   = {vdd / 2}
.csparam upper  = {0.9 * vdd}
.csparam supply = {vdd}

* abstol=1e-11 and chgtol=1e-14 cut the run time by about a tenth against
* ngspice's defaults. The looser 1e-10 and 1e-13 stopped at 134 ns with a
* time step too small at ss_cold and ss_hot. A 20 ps step limit moves the
* held samples by about 0.1 mV.
.option abstol=1e-11 chgtol=1e-14

.control
save v(clk) v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(x1.gate_a) v(x1.gate_b)
+ v(x1.boost_a_p) v(x1.boost_a_n) v(x1.boost_b_p) v(x1.boost_b_n)
+ v(x1.out_p) v(x1.out_n) v(settled_p) v(settled_n) i(vsense_p) i(vsense_n) i(vfollower)
tran 100p 268n 0 20p

* Samples fall on the clock edges at 2 ns + 8 ns k, A on even k. The first two
* are discarded.
let first_kept = 2
let count = 32
let open_worst = 0
let output_lowest = 10
let plate_lowest = 10
let settle_worst = 0
let level_p = vector(count)
let level_n = vector(count)
let current_p = vector(count)
let current_n = vector(count)
let failures = 0

let sample = first_kept
while sample < first_kept + count
  let index = sample - first_kept
  let search = 1.5n + 8n * sample
  let edge = -1
  let opened_p = -1
  let opened_n = -1
  let closing = -1
  meas tran edge when v(clk)=$&half rise=1 td=$&search
  if sample % 2 = 0
    meas tran closing when v(x1.gate_a)=$&upper fall=1 td=$&edge
    meas tran opened_p when v(x1.boost_a_p)=$&half fall=1 td=$&edge
    meas tran opened_n when v(x1.boost_a_n)=$&half fall=1 td=$&edge
  else
    meas tran closing when v(x1.gate_b)=$&upper fall=1 td=$&edge
    meas tran opened_p when v(x1.boost_b_p)=$&half fall=1 td=$&edge
    meas tran opened_n when v(x1.boost_b_n)=$&half fall=1 td=$&edge
  end
  let opened = opened_p
  if opened_n > opened_p
    let opened = opened_n
  end
  if edge < 0 | closing < edge | opened_p < closing | opened_n < closing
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
  let held = plate_p - plate_n
  if index = 0
    echo "$&index $&held" > held.txt
  else
    echo "$&index $&held" >> held.txt
  end

  * Settling and the sink are judged where gate_a or gate_b starts to fall,
  * the last moment the top-plate switch is surely on.
  meas tran output_p find v(x1.out_p) at=$&closing
  meas tran output_n find v(x1.out_n) at=$&closing
  meas tran final_p  find v(settled_p) at=$&closing
  meas tran final_n  find v(settled_n) at=$&closing
  meas tran sink_p   find i(vsense_p) at=$&closing
  meas tran sink_n   find i(vsense_n) at=$&closing
  let level_p[$&index] = output_p
  let level_n[$&index] = output_n
  let current_p[$&index] = sink_p
  let current_n[$&index] = sink_n

  let open_time = opened - edge
  if open_time > open_worst
    let open_worst = open_time
  end
  if output_p < output_lowest
    let output_lowest = output_p
  end
  if output_n < output_lowest
    let output_lowest = output_n
  end
  if plate_p < plate_lowest
    let plate_lowest = plate_p
  end
  if plate_n < plate_lowest
    let plate_lowest = plate_n
  end
  let settle = abs((output_p - output_n) - (final_p - final_n))
  if settle > settle_worst
    let settle_worst = settle
  end
  let sample = sample + 1
end

* Sink share, lowest output against mid-scale, worse side
let share = 10
let side = 0
while side < 2
  if side = 0
    let level = level_p
    let current = current_p
  else
    let level = level_n
    let current = current_n
  end
  let middle = mean(level)
  let lowest = 0
  let nearest = 0
  let index = 1
  while index < count
    if level[index] < level[lowest]
      let lowest = index
    end
    if abs(level[index] - middle) < abs(level[nearest] - middle)
      let nearest = index
    end
    let index = index + 1
  end
  let ratio = current[lowest] / current[nearest]
  if ratio < share
    let share = ratio
  end
  let side = side + 1
end

meas tran supply_current avg i(vfollower) from=16n to=264n

* A broken record must not reach the post script
if failures > 0
  echo "error: $&failures samples without a clock edge or a top-plate opening"
  echo "incomplete" > held.txt
else
  let top_open_ns = open_worst * 1e9
  let vout_min_v = output_lowest
  let plate_min_v = plate_lowest
  let sink_share = share
  let settle_mv = settle_worst * 1000
  let power_uw = -supply_current * supply * 1e6
  print top_open_ns
  print vout_min_v
  print plate_min_v
  print sink_share
  print settle_mv
  print power_uw
end
.endc

.end
