* comparator delay testbench, 3 mV over the top-plate CM range of the corner
* ==============================================================================
* comparator.sp  --  decision delay and bit latch of the comparator
* ==============================================================================

.include follower_setup.sp

* Zero differential input, so the follower holds A's top plates at its own
* common mode for this corner.
.param vpeak    = 0

.param vcm_low  = 0.08
.param vcm_high = 0.45
.param vcm_note = 0.45
.param vdiff    = 3m
.param vsmall   = 0.5m
.param vtop     = 0.27

* ------------------------------------------------------------------------------
* Comparator clock and enable
* ------------------------------------------------------------------------------

* The cases' clock has the follower's waveform, high from 0 to 1 ns, and is
* held high while the follower alone runs.
.param case_clock = 0
vcase    case_clock_source 0 pulse({vdd} {case_clock > 0 ? 0 : vdd} {tclk/2} 50p 50p {tclk/2-50p} {tclk})
rclock   case_clock_source clock_drive 50
vflip    flip 0 pwl(0 0 4.3n 0 4.31n 1 4.8n 1 4.81n 0)

* The enable rises after the second rising edge, so the first low phase must
* leave dp and dn low.
venable  enable_source 0 pulse(0 {vdd} {tclk+100p} 50p 50p 20n 40n)
renable  enable_source enable_drive 50

* ------------------------------------------------------------------------------
* One comparator per case
* ------------------------------------------------------------------------------

.subckt testcase vdd clock_drive enable_drive flip clk dp dn q qb bit6
+ level=0.3 sign=1 vrefdc=0.47 vtop=0.27 vdiff=3m

xclock_buffer  clk clock_drive vdd 0 sg13g2_buf_4
xenable_buffer en enable_drive vdd 0 sg13g2_buf_1

* The input changes sign between the two decisions. A switch stands in for
* the DAC step and lets go before the second evaluation, so the top plates
* float and keep their kickback as in the channel.
vinput_p  source_p 0 pwl(0 {level+sign*vdiff/2} 4.2n {level+sign*vdiff/2} 4.25n {level-sign*vdiff/2})
vinput_n  source_n 0 pwl(0 {level-sign*vdiff/2} 4.2n {level-sign*vdiff/2} 4.25n {level+sign*vdiff/2})
rinput_p  source_p inp 10k
rinput_n  source_n inn 10k
sstep_p   source_p inp flip 0 step
sstep_n   source_n inn flip 0 step
.model step sw vt=0.5 vh=0.1 ron=100 roff=1e12
ctop_p    inp 0 300f
ctop_n    inn 0 300f

xcomparator vdd 0 clk en inp inn dp dn q qb comparator

xq_load  q_load  q  vdd 0 sg13g2_inv_1
xqb_load qb_load qb vdd 0 sg13g2_inv_1

vreference reference_source 0 {vrefdc}
rreference reference_source vref 10
vplate     plate_source 0 {vtop}
rplate_p   plate_source top_p 1meg
rplate_n   plate_source top_n 1meg
vclear     clear_source 0 pulse(0 {vdd} 0 50p 50p 800p 1)
xclear     clr clear_source vdd 0 sg13g2_buf_1

* The pointer stays low through the clear, so the bit latches start cleared,
* and rises after the rising edge that precedes the first evaluation.
vpointer   pointer_source 0 pwl(0 0 2.2n 0 2.25n {vdd})
xpointer   ptr6 pointer_source vdd 0 sg13g2_buf_1
* The cdac loads dp and dn and takes the comparator's clk, as in a sub-SAR,
* so its control latches and default pulse run as they do there.
xdac vdd 0 vref top_p top_n dp dn clr ptr6 0 0 0 0 0 0
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 clk cdac_cleared

.ends testcase

xlow_p   vdd  clock_drive  enable_drive  flip  ck_low_p    dp_low_p    dn_low_p    q_low_p     qb_low_p    bit_low_p
+ testcase level={vcm_low}  sign=1  vrefdc={vrefdc} vtop={vtop} vdiff={vdiff}
xlow_n   vdd  clock_drive  enable_drive  flip  ck_low_n    dp_low_n    dn_low_n    q_low_n     qb_low_n    bit_low_n
+ testcase level={vcm_low}  sign=-1 vrefdc={vrefdc} vtop={vtop} vdiff={vdiff}
xhigh_p  vdd  clock_drive  enable_drive  flip  ck_high_p   dp_high_p   dn_high_p   q_high_p    qb_high_p   bit_high_p
+ testcase level={vcm_high} sign=1  vrefdc={vrefdc} vtop={vtop} vdiff={vdiff}
xhigh_n  vdd  clock_drive  enable_drive  flip  ck_high_n   dp_high_n   dn_high_n   q_high_n    qb_high_n   bit_high_n
+ testcase level={vcm_high} sign=-1 vrefdc={vrefdc} vtop={vtop} vdiff={vdiff}
xnote_p  vdd  clock_drive  enable_drive  flip  ck_note_p   dp_note_p   dn_note_p   q_note_p    qb_note_p   bit_note_p
+ testcase level={vcm_note} sign=1  vrefdc={vrefdc} vtop={vtop} vdiff={vdiff}
xnote_n  vdd  clock_drive  enable_drive  flip  ck_note_n   dp_note_n   dn_note_n   q_note_n    qb_note_n   bit_note_n
+ testcase level={vcm_note} sign=-1 vrefdc={vrefdc} vtop={vtop} vdiff={vdiff}
xsmall_p vdd  clock_drive  enable_drive  flip  ck_small_p  dp_small_p  dn_small_p  q_small_p   qb_small_p  bit_small_p
+ testcase level={vcm_high} sign=1  vrefdc={vrefdc} vtop={vtop} vdiff={vsmall}
xsmall_n vdd  clock_drive  enable_drive  flip  ck_small_n  dp_small_n  dn_small_n  q_small_n   qb_small_n  bit_small_n
+ testcase level={vcm_high} sign=-1 vrefdc={vrefdc} vtop={vtop} vdiff={vsmall}

* The second decision of each case has the other sign, so it must flip the
* SR latch that the first one set. Forcing the latches to a starting side by
* initial conditions stopped the operating point at ss_cold.

* ------------------------------------------------------------------------------
* Held common mode of the follower
* ------------------------------------------------------------------------------

.control
save vdd topa_p topa_n
tran 20p 20n

* The enables are launched a whole period ahead, so A first tracks from 17 ns.
* Its top plates are held from the opening of their switch (under 0.9 ns
* after the sampling edge at 18 ns) until A's next reset at 24 ns.
let plate_p = -1
let plate_n = -1
meas tran plate_p avg v(topa_p) from=19.4n to=19.9n > /dev/null
meas tran plate_n avg v(topa_n) from=19.4n to=19.9n > /dev/null
let held_cm = (plate_p + plate_n)/2
if held_cm < 0.1 or held_cm > 0.7
  echo "error: follower held the top plates at $&held_cm V"
  quit 1
end
let high = held_cm + 0.02
echo "vcm_high_v = $&high"
set level = "$&high"
alterparam vcm_high = $level
alterparam case_clock = 1
reset

* The follower is switched off for the cases' run, which no longer needs it
alter vfollower = 0

* ------------------------------------------------------------------------------
* Delay and decision check
* ------------------------------------------------------------------------------

save vdd ck_low_p dp_low_p dn_low_p q_low_p ck_low_n dp_low_n dn_low_n q_low_n
save ck_high_p dp_high_p dn_high_p q_high_p ck_high_n dp_high_n dn_high_n q_high_n
save ck_note_p dp_note_p dn_note_p q_note_p ck_note_n dp_note_n dn_note_n q_note_n
save ck_small_p dp_small_p dn_small_p bit_small_p ck_small_n dp_small_n dn_small_n bit_small_n
tran 5p 6.5n

* Measures go to /dev/null so that only the figures below are printed. Each
* one is preset to an impossible value, so a failed measure is caught.
meas tran level avg v(vdd) from=0.5n to=6n > /dev/null
let half = level/2
let errors = 0
let held_errors = 0
let bit_errors = 0
let worst = 0
let worst_note = 0
let note_missing = 0
let worst_clear = 0

* The cases named _p start with inp above inn and those named _n with inn
* above inp. The second decision has the other sign. The enabled falling
* clock edges are near 3 and 5 ns.
let index = 0
foreach case low_p high_p note_p low_n high_n note_n
  * The 0.45 V cases are a note beside the row, so they void nothing.
  let noted = 0
  if index = 2 or index = 5
    let noted = 1
  end
  let gated = 2*half
  meas tran gated max v(dp_{$case}) from=0.2n to=2.2n > /dev/null
  if gated > half/2
    echo "error: $case set dp while en was low"
    let errors = errors + 1
  end
  let gated = 2*half
  meas tran gated max v(dn_{$case}) from=0.2n to=2.2n > /dev/null
  if gated > half/2
    echo "error: $case set dn while en was low"
    let errors = errors + 1
  end

  foreach edge 1 2
    let positive = index lt 3
    if $edge = 1
      set start = 2.5n
      set stop = 3.95n
      set after = 4.2n
    else
      let positive = 1 - positive
      set start = 4.5n
      set stop = 5.95n
      set after = 6.2n
    end
    if positive
      set win = dp_{$case}
      set lose = dn_{$case}
    else
      set win = dn_{$case}
      set lose = dp_{$case}
    end

    * dp and dn are held low while clk is high, so a rise within 1.2 ns of
    * the falling edge belongs to this evaluation, however late it is.
    let delay = -1
    meas tran delay trig v(ck_{$case}) val=$&half td=$start fall=1 targ v($win) val=$&half td=$start rise=1 > /dev/null
    if delay <= 0 or delay > 1.2n
      if noted
        echo "note: $case decision $edge missing"
        let note_missing = 1
      else
        echo "error: $case decision $edge missing"
        let errors = errors + 1
      end
    end

    let loser = 2*half
    meas tran loser max v($lose) from=$start to=$stop > /dev/null
    if loser > half/2
      echo "error: $case losing output reached $&loser V at decision $edge"
      let errors = errors + 1
    end

    let held = -1
    meas tran held find v(q_{$case}) at=$after > /dev/null
    * A decision too late to flip the held latch is counted apart, so the
    * delay of a late but correct decision is still printed and judged.
    if positive and held < half
      echo "held latch missed: $case q not set after decision $edge"
      let held_errors = held_errors + 1
    end
    if not positive and (held > half or held < -half)
      echo "held latch missed: $case q not reset after decision $edge"
      let held_errors = held_errors + 1
    end

    let clear = -1
    meas tran clear trig v(ck_{$case}) val=$&half td=$stop rise=1 targ v($win) val=$&half td=$stop fall=1 > /dev/null
    if clear <= 0 and not noted
      echo "error: $case decision $edge not cleared by clk"
      let errors = errors + 1
    end
    if clear > worst_clear
      let worst_clear = clear
    end

    let scaled = delay*1e9
    if delay > 0
      echo "delay_{$case}_{$edge}_ns = $&scaled"
    end
    if noted
      if scaled > worst_note
        let worst_note = scaled
      end
    else
      if scaled > worst
        let worst = scaled
      end
    end
  end
  let index = index + 1
end

* At 0.5 mV only the first decision counts. Its bit latch must hold the side
* the input gave once the latch has settled, before the second evaluation.
let index = 0
foreach case small_p small_n
  if index = 0
    set win = dp_{$case}
    set lose = dn_{$case}
  else
    set win = dn_{$case}
    set lose = dp_{$case}
  end
  let delay = -1
  meas tran delay trig v(ck_{$case}) val=$&half td=2.5n fall=1 targ v($win) val=$&half td=2.5n rise=1 > /dev/null
  let scaled = delay*1e9
  echo "delay_{$case}_ns = $&scaled"
  let loser = 2*half
  meas tran loser max v($lose) from=2.5n to=3.95n > /dev/null
  if loser > half/2
    echo "error: $case losing output reached $&loser V"
    let errors = errors + 1
  end
  let stored = -1
  meas tran stored find v(bit_{$case}) at=4.6n > /dev/null
  let wrong = 0
  if index = 0
    if stored < half
      let wrong = 1
    end
  else
    if stored > half or stored < -half
      let wrong = 1
    end
  end
  if wrong
    echo "error: $case stored the wrong bit ($&stored V)"
    let bit_errors = bit_errors + 1
  end
  let index = index + 1
end

let clear_ns = worst_clear*1e9
echo "clear_ns = $&clear_ns"
echo "held_errors = $&held_errors"
echo "bit_errors = $&bit_errors"
if note_missing
  echo "note: a decision at 0.45 V took over 1.2 ns, delay_045_ns not printed"
else
  echo "delay_045_ns = $&worst_note"
end
if errors = 0 and bit_errors = 0
  echo "delay_ns = $&worst"
else
  echo "comparator: $&errors wrong or missing decisions and $&bit_errors wrong bits, delay_ns withheld"
end
.endc

.end
