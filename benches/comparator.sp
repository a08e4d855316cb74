* comparator delay testbench, 3 mV at both ends of the top-plate CM range
* ==============================================================================
* comparator.sp  --  decision delay of the comparator at 3 mV
* ==============================================================================

.param vcm_low  = 0.08
.param vcm_high = 0.45
.param vdiff    = 3m
.param vrefdc   = 0.47
.param vtop     = 0.27
.param tclk     = 2n

* ------------------------------------------------------------------------------
* Supplies, clock and enable
* ------------------------------------------------------------------------------

vsupply  vdd 0 {vdd}
vtie     tie 0 {vdd}

vclock   clock_source 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclock   clock_source clock_drive 50
vflip    flip 0 pwl(0 0 4.3n 0 4.31n 1 4.8n 1 4.81n 0)

* The enable rises after the second rising edge, so the first low phase must
* leave dp and dn low.
venable  enable_source 0 pulse(0 {vdd} {tclk+100p} 50p 50p 20n 40n)
renable  enable_source enable_drive 50

* ------------------------------------------------------------------------------
* One comparator per case
* ------------------------------------------------------------------------------

.subckt testcase vdd tie clock_drive enable_drive flip clk dp dn q qb
+ vcm=0.3 sign=1 vrefdc=0.47 vtop=0.27 vdiff=3m

xclock_buffer  clk clock_drive vdd 0 sg13g2_buf_4
xenable_buffer en enable_drive vdd 0 sg13g2_buf_1

* The input changes sign between the two decisions. A switch stands in for
* the DAC step and lets go before the second evaluation, so the top plates
* float and keep their kickback as in the channel.
vinput_p  source_p 0 pwl(0 {vcm+sign*vdiff/2} 4.2n {vcm+sign*vdiff/2} 4.25n {vcm-sign*vdiff/2})
vinput_n  source_n 0 pwl(0 {vcm-sign*vdiff/2} 4.2n {vcm-sign*vdiff/2} 4.25n {vcm+sign*vdiff/2})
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
xpointer   ptr6 tie vdd 0 sg13g2_buf_1
* The cdac only loads dp and dn here. Its clk pin sits at vdd, which holds
* its control latches open and keeps its clock load off this bench's buffer.
xdac vdd 0 vref top_p top_n dp dn clr ptr6 0 0 0 0 0 0
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 tie cdac

.ends testcase

xlow_p  vdd tie clock_drive enable_drive flip ck_low_p  dp_low_p  dn_low_p  q_low_p  qb_low_p
+ testcase vcm={vcm_low}  sign=1  vrefdc={vrefdc} vtop={vtop} vdiff={vdiff}
xlow_n  vdd tie clock_drive enable_drive flip ck_low_n  dp_low_n  dn_low_n  q_low_n  qb_low_n
+ testcase vcm={vcm_low}  sign=-1 vrefdc={vrefdc} vtop={vtop} vdiff={vdiff}
xhigh_p vdd tie clock_drive enable_drive flip ck_high_p dp_high_p dn_high_p q_high_p qb_high_p
+ testcase vcm={vcm_high} sign=1  vrefdc={vrefdc} vtop={vtop} vdiff={vdiff}
xhigh_n vdd tie clock_drive enable_drive flip ck_high_n dp_high_n dn_high_n q_high_n qb_high_n
+ testcase vcm={vcm_high} sign=-1 vrefdc={vrefdc} vtop={vtop} vdiff={vdiff}

* Start every SR latch on the wrong side, so each case must flip it.
.ic v(q_low_p)=0 v(qb_low_p)={vdd} v(q_high_p)=0 v(qb_high_p)={vdd}
.ic v(q_low_n)={vdd} v(qb_low_n)=0 v(q_high_n)={vdd} v(qb_high_n)=0

* ------------------------------------------------------------------------------
* Delay and decision check
* ------------------------------------------------------------------------------

.control
save vdd ck_low_p dp_low_p dn_low_p q_low_p ck_low_n dp_low_n dn_low_n q_low_n
save ck_high_p dp_high_p dn_high_p q_high_p ck_high_n dp_high_n dn_high_n q_high_n
tran 2p 6.5n

* Measures go to /dev/null so that only the figures below are printed. Each
* one is preset to an impossible value, so a failed measure is caught.
meas tran level avg v(vdd) from=0.5n to=6n > /dev/null
let half = level/2
let errors = 0
let held_errors = 0
let index = 0
let worst = 0
let worst_clear = 0

* The cases named _p start with inp above inn and those named _n with inn
* above inp. The second decision has the other sign. The enabled falling
* clock edges are near 3 and 5 ns.
foreach case low_p high_p low_n high_n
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
    let positive = index lt 2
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
      echo "error: $case decision $edge missing"
      let errors = errors + 1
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
    if clear <= 0
      echo "error: $case decision $edge not cleared by clk"
      let errors = errors + 1
    end
    if clear > worst_clear
      let worst_clear = clear
    end

    let scaled = delay*1e9
    echo "delay_{$case}_{$edge}_ns = $&scaled"
    if scaled > worst
      let worst = scaled
    end
  end
  let index = index + 1
end

let clear_ns = worst_clear*1e9
echo "clear_ns = $&clear_ns"
echo "held_errors = $&held_errors"
if errors = 0
  echo "delay_ns = $&worst"
else
  echo "comparator: $&errors wrong or missing decisions, delay_ns withheld"
end
.endc

.end
