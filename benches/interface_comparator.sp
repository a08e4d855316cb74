* interface bench: enable latch of the comparator
* ==============================================================================
* interface_comparator.sp  --  comparator enable latch timing
* ==============================================================================

.param vcm      = 0.3
.param residue  = 30m
.param tclk     = 2n

* Logic delay after its launching edge, as in the cdac's interface bench
.param tlogic = {vdd > 1.3 ? 0.3n : (vdd > 1.15 ? 0.5n : 1.0n)}

* Moved by the search: en around the falling edge at 3 ns
.param enable_time  = {1n + tlogic}
.param enable_first = 0

.csparam supply = {vdd}
.csparam low    = {0.1 * vdd}
.csparam mid    = {0.5 * vdd}
.csparam high   = {0.9 * vdd}

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vsupply  vdd 0 {vdd}
vground  vss 0 0

* The channel's clock buffer, with the follower and the other sub-SAR as a
* lumped load
vclock   clock_pulse 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclock   clock_pulse clock_source 50
xclock   clock clock_source vdd vss sg13g2_buf_16
cclock   clock vss 60f

* ------------------------------------------------------------------------------
* Enable and top plates
* ------------------------------------------------------------------------------

ven     en_source 0 pwl(0 {enable_first*vdd} {enable_time} {enable_first*vdd}
+ {enable_time+50p} {(1-enable_first)*vdd})
xbuffer_en en en_source vdd vss sg13g2_buf_1

vinput_p source_p vss {vcm + residue / 2}
vinput_n source_n vss {vcm - residue / 2}
rinput_p source_p top_p 10k
rinput_n source_n top_n 10k
cplate_p top_p vss 300f
cplate_n top_n vss 300f

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------

* Each decision output drives an inv_8, close to the bit latches of a cdac
xcomparator vdd vss clock en top_p top_n dp dn q qb comparator
xdp_load dp_load dp vdd vss sg13g2_inv_8
xdn_load dn_load dn vdd vss sg13g2_inv_8
xq_load  q_load  q  vdd vss sg13g2_inv_1
xqb_load qb_load qb vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Setup and hold of the en latch
* ------------------------------------------------------------------------------

.control
save v(clock) v(en) v(xcomparator.en_l)

* Same search as the cdac's latches. The en edge is moved in both
* directions by seven halvings of a 2 ns window around the falling edge at
* 3 ns. A run captures when en_l is within a tenth of the supply of the new
* level 0.8 ns after the edge, and keeps when it never came within 90% of the
* supply of the new level. Setup is taken from the latest capturing run and
* hold from the earliest keeping run, at the comparator pin, the worse of
* both directions.
set failed = 0
foreach index 0
  set control     = en
  set edge_param  = enable_time
  set first_param = enable_first
  set latched     = xcomparator.en_l
  set closing     = fall
  set inverted    = 0
  set window      = 2n
  set setup_name  = en_setup_ns
  set hold_name   = en_hold_ns

  * Each run ends 1.1 ns after the closing edge, past the check 0.8 ns after
  * the delayed clock edge of the slow corner.
  let edge_after = $window + 0.5n
  let pin_after = $window - 0.5n
  let stop_time = $window + 2.1n
  set edge_after = "$&edge_after"
  set pin_after = "$&pin_after"
  set stop_time = "$&stop_time"
  set worst_setup = -10
  set worst_hold = -10

  foreach first 0 1
    alterparam $first_param = $first
    let level_new = abs($inverted - (1 - $first)) * supply
    if $first = 0
      set pin_edge = rise
    else
      set pin_edge = fall
    end

    foreach goal 0 1
      set early = $window
      let late = $window + 2n
      set late = "$&late"
      set found = 0
      repeat 7
        let middle = ($early + $late) / 2
        set moved = "$&middle"
        alterparam $edge_param = $moved
        reset
        tran 5p $stop_time 0 10p uic

        let edge_time = -1
        let pin = -1
        let final = -1
        let excursion = -1
        meas tran edge_time when v(clock)=$&mid $closing=1 td=$edge_after > /dev/null
        meas tran pin when v($control)=$&mid $pin_edge=1 td=$pin_after > /dev/null
        let check_time = edge_time + 0.8n
        meas tran final find v($latched) at=$&check_time > /dev/null
        if level_new > mid
          meas tran excursion max v($latched) from=$&edge_time to=$&check_time > /dev/null
        else
          meas tran excursion min v($latched) from=$&edge_time to=$&check_time > /dev/null
        end
        if edge_time < 0 or pin < 0 or final < -0.5 or excursion < -0.5
          echo "error: $control latch search run not measured"
          set failed = 1
          break
        end

        if $goal = 0
          let good = abs(final - level_new) lt low
          let value = 1e9 * (edge_time - pin)
        else
          let good = abs(excursion - level_new) gt high
          let value = 1e9 * (pin - edge_time)
        end
        let later = (1 - $goal) * good + $goal * (1 - good)
        if later
          set early = $moved
        else
          set late = $moved
        end
        if good
          set found = 1
          set boundary = "$&value"
        end
      end
      if $failed = 1
        break
      end

      * A search that never met its goal ran off its window
      if $found = 0
        echo "error: $control latch boundary outside the search window"
        set failed = 1
        break
      end
      if $goal = 0
        if $boundary > $worst_setup
          set worst_setup = $boundary
        end
      else
        if $boundary > $worst_hold
          set worst_hold = $boundary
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

  echo "$setup_name = $worst_setup"
  echo "$hold_name = $worst_hold"
end
.endc

.end
