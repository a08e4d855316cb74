* interface bench: control latches of the cdac and the pointer margin
* ==============================================================================
* interface.sp  --  cdac control latch timing and pointer margin
* ==============================================================================

.include ../spice/subsar.sp

.param vcm      = 0.3
.param residue  = 30m
.param vrefdc   = 0.47
.param tclk     = 2n

* Logic delay after its launching edge, the stand-ins of the channel bench
* until the routed logic reports its own: 1.0 ns at ss, 0.5 ns at tt and
* 0.3 ns at ff, told apart by the supply of the corner.
.param tlogic = {vdd > 1.3 ? 0.3n : (vdd > 1.15 ? 0.5n : 1.0n)}

* Moved by the searches: edges of ptr6 and clr around the falling edge at 3 ns
.param tpointer      = {1n + tlogic}
.param tpointer_back = {3n + tlogic}
.param tclear        = {1n + tlogic}
.param pointer_first = 0
.param clear_first   = 1

.csparam supply = {vdd}
.csparam low    = {0.1 * vdd}
.csparam mid    = {0.5 * vdd}
.csparam high   = {0.9 * vdd}

* ------------------------------------------------------------------------------
* Supplies, reference and clock
* ------------------------------------------------------------------------------

vsupply    vdd 0 {vdd}
vground    vss 0 0
vreference vref_source vss {vrefdc}
rreference vref_source vref_pin 10
xref_switch vref_pin vdd vref vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
+ as=6.8p ad=5.8p ps=49u pd=42u
xref_decap  vref vss cap_cmim w=60u l=60u m=2

* The channel's clock buffer, with the follower and the other sub-SAR as a
* lumped load
vclock   clock_pulse 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclock   clock_pulse clock_source 50
xclock   clock clock_source vdd vss sg13g2_buf_16
cclock   clock vss 60f

* ------------------------------------------------------------------------------
* Controls, launched like the logic's on the falling edges
* ------------------------------------------------------------------------------

* en and clr for the MSB period from 2 ns, ptr6 for its evaluation from 3 ns
* and ptr5 for the next; the top plates are held at the residue until 2.6 ns,
* where the follower's delayed top-plate switch lets go.
ven   en_source   0 pwl(0 0 {1n+tlogic} 0 {1n+tlogic+50p} {vdd})
vclr  clr_source  0 pwl(0 {clear_first*vdd} {tclear} {clear_first*vdd} {tclear+50p} {(1-clear_first)*vdd})
vptr6 ptr6_source 0 pwl(0 {pointer_first*vdd} {tpointer} {pointer_first*vdd} {tpointer+50p} {(1-pointer_first)*vdd}
+ {tpointer_back} {(1-pointer_first)*vdd} {tpointer_back+50p} {pointer_first*vdd})
vptr5 ptr5_source 0 pwl(0 0 {3n+tlogic} 0 {3n+tlogic+50p} {vdd})
vhold hold 0 pwl(0 1 2.6n 1 2.61n 0)

xbuffer_en   en    en_source   vdd vss sg13g2_buf_1
xbuffer_clr  clr   clr_source  vdd vss sg13g2_buf_1
xbuffer_ptr6 ptr6  ptr6_source vdd vss sg13g2_buf_1
xbuffer_ptr5 ptr5  ptr5_source vdd vss sg13g2_buf_1

vpreset_p preset_p vss {vcm + residue / 2}
vpreset_n preset_n vss {vcm - residue / 2}
spreset_p preset_p top_p hold vss preset
spreset_n preset_n top_n hold vss preset
.model preset sw vt=0.5 vh=0.1 ron=100 roff=1e12

* ------------------------------------------------------------------------------
* Sub-SAR and its boundary gates
* ------------------------------------------------------------------------------

xsubsar vdd vss vref top_p top_n clock en clr ptr6 ptr5 vss vss vss vss vss
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 decision decision_b subsar

xgate_bit6 bit6_out bit6       vdd vss sg13g2_buf_1
xgate_bit5 bit5_out bit5       vdd vss sg13g2_buf_1
xgate_q    q_out    decision   vdd vss sg13g2_inv_1
xgate_qb   qb_out   decision_b vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
save v(clock) v(xsubsar.decide_p) v(xsubsar.decide_n) v(xsubsar.xdac.pulse)
+ v(xsubsar.xdac.pointer6) v(xsubsar.xdac.pointer5) v(xsubsar.xdac.clear)
+ v(xsubsar.xdac.q_p6) v(xsubsar.xdac.q_n6) v(xsubsar.xdac.q_p5) v(xsubsar.xdac.q_n5)
+ v(ptr6) v(clr)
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

* ------------------------------------------------------------------------------
* Setup and hold of the clr and ptr6 latches at the falling edge near 3 ns
* ------------------------------------------------------------------------------

* One edge of the input is moved at a time, in both directions. A run
* captures when the latch output is within a tenth of the supply of the new
* level 0.8 ns after the clock edge, and keeps when it never came within 90%
* of the supply of the new level after the edge. Seven halvings of a 2 ns
* window find the latest capturing and the earliest keeping input edge, each
* taken at the cdac pin. Setup is the clock edge less the first, hold the
* second less the clock edge, the worse of both directions, in ns. Every
* tran opens a new plot, so the search state is kept in shell variables.
set failed = 0
foreach which 0 1
  set worst_setup = -10
  set worst_hold = -10
  foreach first 0 1
    if $which = 0
      alterparam clear_first = $first
    else
      alterparam pointer_first = $first
      alterparam tpointer_back = 10n
    end
    foreach goal 0 1
      set early = 2n
      set late = 4n
      repeat 7
        let middle = ($early + $late) / 2
        set moved = "$&middle"
        if $which = 0
          alterparam tclear = $moved
        else
          alterparam tpointer = $moved
        end
        reset

        * Each run ends at 4.1 ns, past the check 0.8 ns after the delayed
        * clock edge of the slow corner.
        tran 5p 4.1n 0 10p uic
        let edge_time = -1
        let final = -1
        let excursion = -1
        meas tran edge_time when v(clock)=$&mid fall=1 td=2.5n > /dev/null
        let check_time = edge_time + 0.8n
        if $which = 0
          meas tran final find v(xsubsar.xdac.clear) at=$&check_time > /dev/null
          if $first = 0
            meas tran excursion max v(xsubsar.xdac.clear) from=$&edge_time to=$&check_time > /dev/null
          else
            meas tran excursion min v(xsubsar.xdac.clear) from=$&edge_time to=$&check_time > /dev/null
          end
        else
          meas tran final find v(xsubsar.xdac.pointer6) at=$&check_time > /dev/null
          if $first = 0
            meas tran excursion max v(xsubsar.xdac.pointer6) from=$&edge_time to=$&check_time > /dev/null
          else
            meas tran excursion min v(xsubsar.xdac.pointer6) from=$&edge_time to=$&check_time > /dev/null
          end
        end
        if edge_time < 0 or final < -0.5 or excursion < -0.5
          echo "error: latch search run not measured"
          set failed = 1
          break
        end
        let level_new = (1 - $first) * supply
        if $goal = 0
          let good = abs(final - level_new) lt low
        else
          let good = abs(excursion - level_new) gt high
        end
        * A capturing run moves the input later, a keeping run earlier
        let later = (1 - $goal) * good + $goal * (1 - good)
        if later
          set early = $moved
        else
          set late = $moved
        end
      end
      if $failed = 1
        break
      end

      * Pin crossing and clock edge of the boundary run
      if $goal = 0
        set moved = $early
      else
        set moved = $late
      end
      if $which = 0
        alterparam tclear = $moved
      else
        alterparam tpointer = $moved
      end
      reset
      tran 5p 4.1n 0 10p uic
      let edge_time = -1
      let pin = -1
      meas tran edge_time when v(clock)=$&mid fall=1 td=2.5n > /dev/null
      if $which = 0
        if $first = 0
          meas tran pin when v(clr)=$&mid rise=1 td=1.5n > /dev/null
        else
          meas tran pin when v(clr)=$&mid fall=1 td=1.5n > /dev/null
        end
      else
        if $first = 0
          meas tran pin when v(ptr6)=$&mid rise=1 td=1.5n > /dev/null
        else
          meas tran pin when v(ptr6)=$&mid fall=1 td=1.5n > /dev/null
        end
      end
      if edge_time < 0 or pin < 0
        echo "error: latch boundary run not measured"
        set failed = 1
        break
      end
      if $goal = 0
        let value = 1e9 * (edge_time - pin)
        if value > $worst_setup
          set worst_setup = "$&value"
        end
      else
        let value = 1e9 * (pin - edge_time)
        if value > $worst_hold
          set worst_hold = "$&value"
        end
      end
    end
    if $failed = 1
      break
    end
  end
  if $failed = 1
    break
  end
  if $which = 0
    echo "clr_setup_ns = $worst_setup"
    echo "clr_hold_ns = $worst_hold"
  else
    echo "ptr_setup_ns = $worst_setup"
    echo "ptr_hold_ns = $worst_hold"
  end
end
.endc

.end
