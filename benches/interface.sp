* interface bench: setup and hold of the cdac control latches
* ==============================================================================
* interface.sp  --  cdac clr and ptr latch timing
* ==============================================================================

.include interface_setup.sp

.control
save v(clock) v(xsubsar.xdac.pointer6) v(xsubsar.xdac.clear) v(ptr6) v(clr)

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
