* default pulse bench: width of the default pulse and the pointer margin
* ==============================================================================
* default_pulse.sp  --  default pulse and pointer margin of the cdac
* ==============================================================================

.include interface_setup.sp

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
save v(clock) v(xsubsar.decide_p) v(xsubsar.decide_n) v(xsubsar.xdac.pulse)
+ v(xsubsar.xdac.pointer5) v(xsubsar.xdac.q_p6) v(xsubsar.xdac.q_n6)
+ v(xsubsar.xdac.q_p5) v(xsubsar.xdac.q_n5)
tran 2p 5.5n 0 5p uic

let errors = 0

* Pointer margin at the rising edge after the MSB decision: ptr5 must start
* to rise only after the comparator has cleared dp and dn and the default
* pulse has ended, each taken at a tenth of the supply.
meas tran edge when v(clock)=$&mid rise=1 td=3.5n
meas tran decided when v(xsubsar.decide_p)=$&mid rise=1 td=3n
meas tran cleared_p when v(xsubsar.decide_p)=$&low fall=1 td=3.9n
meas tran pulse_start when v(xsubsar.xdac.pulse)=$&mid rise=1 td=3.9n
meas tran pulse_end when v(xsubsar.xdac.pulse)=$&mid fall=1 td=3.9n
meas tran pulse_gone when v(xsubsar.xdac.pulse)=$&low fall=1 td=3.9n
meas tran pointer_start when v(xsubsar.xdac.pointer5)=$&low rise=1 td=3.5n
meas tran pointer_moved when v(xsubsar.xdac.pointer5)=$&mid rise=1 td=3.5n
meas tran cleared_n max v(xsubsar.decide_n) from=3n to=5n
if cleared_n > low
  echo "error: dn rose with a positive residue"
  let errors = errors + 1
end
let last = cleared_p
if pulse_gone > last
  let last = pulse_gone
end
let margin = 1e9 * (pointer_start - last)
let pulse_ns = 1e9 * (pulse_end - pulse_start)
let pointer_ns = 1e9 * (pointer_moved - edge)
let decision_ns = 1e9 * (decided - 3n)
echo "pointer_margin_ns = $&margin"
echo "pulse_ns = $&pulse_ns"
echo "pointer_delay_ns = $&pointer_ns"
echo "msb_decision_ns = $&decision_ns"

* The decided side only: p6 set, n6 and both sides of bit 5 clear
meas tran p6 find v(xsubsar.xdac.q_p6) at=5.4n
meas tran n6 find v(xsubsar.xdac.q_n6) at=5.4n
meas tran p5 find v(xsubsar.xdac.q_p5) at=4.9n
meas tran n5 find v(xsubsar.xdac.q_n5) at=4.9n
if p6 < mid or n6 > mid or p5 > mid or n5 > mid
  echo "error: wrong latch state after the MSB decision"
  let errors = errors + 1
end
echo "latch_errors = $&errors"
.endc

.end
