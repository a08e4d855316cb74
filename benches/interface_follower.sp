* interface bench: control latches of the follower
* ==============================================================================
* interface_follower.sp  --  follower control latch timing
* ==============================================================================

.param vcm      = 0.8
.param vrefdc   = 0.47
.param tclk     = 2n

* Moved by the searches: en_s around the falling edge at 3 ns, en_r, sel_a
* and sel_b around the rising edge at 2 ns. Every control stays at its first
* level until a search moves it, so the other latches hold still.
.param track_time     = 10n
.param reset_time     = 10n
.param select_a_time  = 10n
.param select_b_time  = 10n
.param track_first    = 0
.param reset_first    = 0
.param select_a_first = 1
.param select_b_first = 0

.csparam supply = {vdd}
.csparam low    = {0.1 * vdd}
.csparam mid    = {0.5 * vdd}
.csparam high   = {0.9 * vdd}

* ------------------------------------------------------------------------------
* Supplies, reference and clock
* ------------------------------------------------------------------------------

vsupply    vdd   0 {vdd}
vfollower  vdd_f 0 {vdd}
vground    vss   0 0

vreference vref_source 0 {vrefdc}
rreference vref_source vref 10
creference vref 0 4p

* The channel's clock buffer, with both sub-SARs as a lumped load
vclock   clock_pulse 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclock   clock_pulse clock_source 50
xclock   clock clock_source vdd vss sg13g2_buf_16
cclock   clock vss 60f

* ------------------------------------------------------------------------------
* Input and controls
* ------------------------------------------------------------------------------

vinput_p source_p 0 {vcm}
vinput_n source_n 0 {vcm}
rinput_p source_p vinp 50
rinput_n source_n vinn 50

vtrack    track_source    0 pwl(0 {track_first*vdd} {track_time} {track_first*vdd}
+ {track_time+50p} {(1-track_first)*vdd})
vreset    reset_source    0 pwl(0 {reset_first*vdd} {reset_time} {reset_first*vdd}
+ {reset_time+50p} {(1-reset_first)*vdd})
vselect_a select_a_source 0 pwl(0 {select_a_first*vdd} {select_a_time} {select_a_first*vdd}
+ {select_a_time+50p} {(1-select_a_first)*vdd})
vselect_b select_b_source 0 pwl(0 {select_b_first*vdd} {select_b_time} {select_b_first*vdd}
+ {select_b_time+50p} {(1-select_b_first)*vdd})

xbuffer_r en_r  reset_source    vdd vss sg13g2_buf_4
xbuffer_s en_s  track_source    vdd vss sg13g2_buf_4
xbuffer_a sel_a select_a_source vdd vss sg13g2_buf_4
xbuffer_b sel_b select_b_source vdd vss sg13g2_buf_4

* ------------------------------------------------------------------------------
* Follower and its load
* ------------------------------------------------------------------------------

x1 vdd_f vss vinp vinn clock en_r en_s sel_a sel_b topa_p topa_n topb_p topb_n follower

* Each top plate carries its array in the sampling state, 64 unit capacitors
* to vref, and 20 fF of wire. The latches never see the top plates, so the
* arrays' switches are left out to keep the searches short.
xarray_a_p topa_p vref cap_cmim w=1.6u l=1.6u m=64
xarray_a_n topa_n vref cap_cmim w=1.6u l=1.6u m=64
xarray_b_p topb_p vref cap_cmim w=1.6u l=1.6u m=64
xarray_b_n topb_n vref cap_cmim w=1.6u l=1.6u m=64
cwire_a_p  topa_p vss 20f
cwire_a_n  topa_n vss 20f
cwire_b_p  topb_p vss 20f
cwire_b_n  topb_n vss 20f

* ------------------------------------------------------------------------------
* Setup and hold of every latch
* ------------------------------------------------------------------------------

.control
save v(clock) v(en_r) v(en_s) v(sel_a) v(sel_b)
+ v(x1.en_r_l) v(x1.en_s_l) v(x1.sel_a_n) v(x1.sel_b_n)

* Same search as the cdac's latches. One input edge is moved at a time, in
* both directions, by seven halvings of a 2 ns window around its closing
* edge. A run captures when the latch output is within a tenth of the supply
* of the new level 0.8 ns after the edge, and keeps when it never came within
* 90% of the supply of the new level. Setup is taken from the latest
* capturing run and hold from the earliest keeping run, at the follower pin,
* the worse of both directions. The select latches put out the inverse of
* their input.
set failed = 0
foreach index 0 1 2 3
  if $index = 0
    set control     = en_r
    set edge_param  = reset_time
    set first_param = reset_first
    set latched     = x1.en_r_l
    set closing     = rise
    set inverted    = 0
    set window      = 1n
    set setup_name  = en_r_setup_ns
    set hold_name   = en_r_hold_ns
  end
  if $index = 1
    set control     = en_s
    set edge_param  = track_time
    set first_param = track_first
    set latched     = x1.en_s_l
    set closing     = fall
    set inverted    = 0
    set window      = 2n
    set setup_name  = en_s_setup_ns
    set hold_name   = en_s_hold_ns
  end
  if $index = 2
    set control     = sel_a
    set edge_param  = select_a_time
    set first_param = select_a_first
    set latched     = x1.sel_a_n
    set closing     = rise
    set inverted    = 1
    set window      = 1n
    set setup_name  = sel_a_setup_ns
    set hold_name   = sel_a_hold_ns
  end
  if $index = 3
    set control     = sel_b
    set edge_param  = select_b_time
    set first_param = select_b_first
    set latched     = x1.sel_b_n
    set closing     = rise
    set inverted    = 1
    set window      = 1n
    set setup_name  = sel_b_setup_ns
    set hold_name   = sel_b_hold_ns
  end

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

  alterparam $edge_param = 10n
  echo "$setup_name = $worst_setup"
  echo "$hold_name = $worst_hold"
end
.endc

.end
