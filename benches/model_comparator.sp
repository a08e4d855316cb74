* model_comparator: offsets of comparators A and B, regeneration and noise
* ==============================================================================
* model_comparator.sp  --  comparator figures of the channel model
* ==============================================================================

* Included by benches/model.tcl after the corner's header and cells. Two
* separate comparator instances take their own mismatch draws, as A and B do
* in the channel.

.param vcm     = 0.3
.param trim_a  = 0
.param trim_b  = 0
.param thigh   = 1n
.param tlow    = 2n

* ------------------------------------------------------------------------------
* Supplies, clock and enable
* ------------------------------------------------------------------------------

vsupply  vdd 0 {vdd}

* The low phase lasts 2 ns instead of 1 ns, so that inputs near the offset
* still decide at the slow corners; at ss_cold the trim search otherwise
* read every trial near zero as undecided and closed its bracket at 0 mV.
* Decision times are taken from the falling edge and do not depend on it.
vclock   clock_source 0 pulse(0 {vdd} 0 50p 50p {thigh-50p} {thigh+tlow})
rclock   clock_source clock_drive 50
xclock_a clk_a clock_drive vdd 0 sg13g2_buf_4
xclock_b clk_b clock_drive vdd 0 sg13g2_buf_4

venable  enable_source 0 pulse(0 {vdd} 100p 50p 50p 20n 40n)
renable  enable_source enable_drive 50
xenable  en enable_drive vdd 0 sg13g2_buf_1


* ------------------------------------------------------------------------------
* Comparators on top-plate sized inputs
* ------------------------------------------------------------------------------

vinput_ap source_ap 0 {vcm+trim_a/2}
vinput_an source_an 0 {vcm-trim_a/2}
rinput_ap source_ap inp_a 10k
rinput_an source_an inn_a 10k
ctop_ap   inp_a 0 300f
ctop_an   inn_a 0 300f

vinput_bp source_bp 0 {vcm+trim_b/2}
vinput_bn source_bn 0 {vcm-trim_b/2}
rinput_bp source_bp inp_b 10k
rinput_bn source_bn inn_b 10k
ctop_bp   inp_b 0 300f
ctop_bn   inn_b 0 300f

xcomparator_a vdd 0 clk_a en inp_a inn_a dp_a dn_a q_a qb_a comparator
xcomparator_b vdd 0 clk_b en inp_b inn_b dp_b dn_b q_b qb_b comparator

xq_load_a  q_load_a  q_a  vdd 0 sg13g2_inv_1
xqb_load_a qb_load_a qb_a vdd 0 sg13g2_inv_1
xq_load_b  q_load_b  q_b  vdd 0 sg13g2_inv_1
xqb_load_b qb_load_b qb_b vdd 0 sg13g2_inv_1

* A 5.8 um cap_cmim (about 51 fF) on each decision output stands for the
* gates of the cdac's seven set stacks (about 50 fF). With two cdacs in the
* deck each trial took 22 s at tt instead of 4 s, and the cdac does not
* reach back to the offset.
xload_dp_a dp_a 0 cap_cmim w=5.8u l=5.8u m=1
xload_dn_a dn_a 0 cap_cmim w=5.8u l=5.8u m=1
xload_dp_b dp_b 0 cap_cmim w=5.8u l=5.8u m=1
xload_dn_b dn_b 0 cap_cmim w=5.8u l=5.8u m=1

* ------------------------------------------------------------------------------
* Trim search, regeneration and noise
* ------------------------------------------------------------------------------

* Each trial runs two clock periods and reads the second decision, made
* after the falling edge at 4 ns, so the comparator has been through one
* full reset first.
.control
save vdd dp_a dn_a dp_b dn_b
set failed = 0
set low_a = -30m
set high_a = 30m
set low_b = -30m
set high_b = 30m

* Both brackets must hold a decision of each sign at their ends
foreach trim -30m 30m
  alterparam trim_a = $trim
  alterparam trim_b = $trim
  reset
  tran 5p 6.2n
  meas tran level avg v(vdd) from=0.5n to=6n > /dev/null
  meas tran dp_a_peak max v(dp_a) from=4n to=6n > /dev/null
  meas tran dn_a_peak max v(dn_a) from=4n to=6n > /dev/null
  meas tran dp_b_peak max v(dp_b) from=4n to=6n > /dev/null
  meas tran dn_b_peak max v(dn_b) from=4n to=6n > /dev/null
  let up_a = dp_a_peak gt level/2 and dn_a_peak lt level/2
  let up_b = dp_b_peak gt level/2 and dn_b_peak lt level/2
  let down_a = dn_a_peak gt level/2 and dp_a_peak lt level/2
  let down_b = dn_b_peak gt level/2 and dp_b_peak lt level/2
  if $trim = -30m and not (down_a and down_b)
    echo "error: no dn decision of both comparators at -30 mV"
    set failed = 1
  end
  if $trim = 30m and not (up_a and up_b)
    echo "error: no dp decision of both comparators at +30 mV"
    set failed = 1
  end
end

* Seven halvings of the 60 mV bracket leave 0.47 mV, under a tenth of an
* LSB. A trial that stays undecided is within metastability of the offset,
* so that comparator's bracket closes there.
if $failed = 0
  repeat 7
    let middle_a = ($low_a + $high_a)/2
    let middle_b = ($low_b + $high_b)/2
    set trim_a = "$&middle_a"
    set trim_b = "$&middle_b"
    alterparam trim_a = $trim_a
    alterparam trim_b = $trim_b
    reset
    tran 5p 6.2n
    meas tran level avg v(vdd) from=0.5n to=6n > /dev/null
    meas tran dp_a_peak max v(dp_a) from=4n to=6n > /dev/null
    meas tran dn_a_peak max v(dn_a) from=4n to=6n > /dev/null
    meas tran dp_b_peak max v(dp_b) from=4n to=6n > /dev/null
    meas tran dn_b_peak max v(dn_b) from=4n to=6n > /dev/null
    let up_a = dp_a_peak gt level/2 and dn_a_peak lt level/2
    let up_b = dp_b_peak gt level/2 and dn_b_peak lt level/2
    let down_a = dn_a_peak gt level/2 and dp_a_peak lt level/2
    let down_b = dn_b_peak gt level/2 and dp_b_peak lt level/2
    if (up_a and down_a) or (up_b and down_b)
      echo "error: dp and dn both set at $trim_a V, $trim_b V"
      set failed = 1
      break
    end
    if up_a
      set high_a = $trim_a
    end
    if down_a
      set low_a = $trim_a
    end
    if not up_a and not down_a
      set low_a = $trim_a
      set high_a = $trim_a
    end
    if up_b
      set high_b = $trim_b
    end
    if down_b
      set low_b = $trim_b
    end
    if not up_b and not down_b
      set low_b = $trim_b
      set high_b = $trim_b
    end
  end
end

* Decision times 1 mV and 10 mV past each offset give the regeneration time
* constant, from which the model finds the residue still undecided when clk
* rises.
if $failed = 0
  let middle_a = ($low_a + $high_a)/2
  let middle_b = ($low_b + $high_b)/2
  set offset_a = "$&middle_a"
  set offset_b = "$&middle_b"
  foreach step 1m 10m
    let trial_a = $offset_a + $step
    let trial_b = $offset_b + $step
    set trim_a = "$&trial_a"
    set trim_b = "$&trial_b"
    alterparam trim_a = $trim_a
    alterparam trim_b = $trim_b
    reset
    tran 5p 6.2n
    meas tran level avg v(vdd) from=0.5n to=6n > /dev/null
    let half = level/2
    let edge = -1
    let decided_a = -1
    let decided_b = -1
    meas tran edge when v(clk_a)=$&half fall=2
    meas tran decided_a when v(dp_a)=$&half rise=1 td=$&edge
    meas tran decided_b when v(dp_b)=$&half rise=1 td=$&edge
    if edge < 0 or decided_a < edge or decided_b < edge
      echo "error: no dp decision $step past the offsets"
      set failed = 1
      break
    end
    let delay_a = (decided_a - edge) * 1e9
    let delay_b = (decided_b - edge) * 1e9
    if $step = 1m
      set delay_small_a_ns = "$&delay_a"
      set delay_small_b_ns = "$&delay_b"
    else
      set delay_large_a_ns = "$&delay_a"
      set delay_large_b_ns = "$&delay_b"
    end
  end
end

if $failed = 0
  let offset_a_mv = $offset_a * 1e3
  let offset_b_mv = $offset_b * 1e3
  echo "offset_a_mv = $&offset_a_mv"
  echo "offset_b_mv = $&offset_b_mv"
  echo "delay_small_a_ns = $delay_small_a_ns"
  echo "delay_small_b_ns = $delay_small_b_ns"
  echo "delay_large_a_ns = $delay_large_a_ns"
  echo "delay_large_b_ns = $delay_large_b_ns"
else
  echo "error: comparator search failed"
end
.endc
