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

* The enable rises after the second rising edge, so the first low phase must
* leave dp and dn low.
venable  enable_source 0 pulse(0 {vdd} {tclk+100p} 50p 50p 20n 40n)
renable  enable_source enable_drive 50

* ------------------------------------------------------------------------------
* One comparator per case
* ------------------------------------------------------------------------------

.subckt testcase vdd tie clock_drive enable_drive clk dp dn q qb
+ vcm=0.3 sign=1 vrefdc=0.47 vtop=0.27 vdiff=3m

xclock_buffer  clk clock_drive vdd 0 sg13g2_buf_4
xenable_buffer en enable_drive vdd 0 sg13g2_buf_1

vinput_p  source_p 0 {vcm+sign*vdiff/2}
vinput_n  source_n 0 {vcm-sign*vdiff/2}
rinput_p  source_p inp 10k
rinput_n  source_n inn 10k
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
xdac vdd 0 vref top_p top_n dp dn clr ptr6 0 0 0 0 0 0
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 cdac

.ends testcase

xlow_p  vdd tie clock_drive enable_drive ck_low_p  dp_low_p  dn_low_p  q_low_p  qb_low_p
+ testcase vcm={vcm_low}  sign=1  vrefdc={vrefdc} vtop={vtop} vdiff={vdiff}
xlow_n  vdd tie clock_drive enable_drive ck_low_n  dp_low_n  dn_low_n  q_low_n  qb_low_n
+ testcase vcm={vcm_low}  sign=-1 vrefdc={vrefdc} vtop={vtop} vdiff={vdiff}
xhigh_p vdd tie clock_drive enable_drive ck_high_p dp_high_p dn_high_p q_high_p qb_high_p
+ testcase vcm={vcm_high} sign=1  vrefdc={vrefdc} vtop={vtop} vdiff={vdiff}
xhigh_n vdd tie clock_drive enable_drive ck_high_n dp_high_n dn_high_n q_high_n qb_high_n
+ testcase vcm={vcm_high} sign=-1 vrefdc={vrefdc} vtop={vtop} vdiff={vdiff}

* Start every SR latch on the wrong side, so each case must flip it.
.ic v(q_low_p)=0 v(qb_low_p)=1.2 v(q_high_p)=0 v(qb_high_p)=1.2
.ic v(q_low_n)=1.2 v(qb_low_n)=0 v(q_high_n)=1.2 v(qb_high_n)=0

* ------------------------------------------------------------------------------
* Delay and decision check
* ------------------------------------------------------------------------------

.control
save vdd ck_low_p dp_low_p dn_low_p q_low_p ck_low_n dp_low_n dn_low_n q_low_n
save ck_high_p dp_high_p dn_high_p q_high_p ck_high_n dp_high_n dn_high_n q_high_n
tran 2p 6.2n

meas tran vsupply avg v(vdd) from=0.5n to=6n
let half = vsupply/2
let errors = 0
let index = 0
let worst = 0

* Cases with inp above inn come first. The enabled falling clock edges are
* near 3 and 5 ns.
foreach case low_p high_p low_n high_n
  if index < 2
    set win = dp_{$case}
    set lose = dn_{$case}
  else
    set win = dn_{$case}
    set lose = dp_{$case}
  end

  let gated = 2*half
  meas tran gated max v(dp_{$case}) from=0.2n to=2.2n
  if gated > half/2
    echo "error: $case set dp while en was low"
    let errors = errors + 1
  end
  let gated = 2*half
  meas tran gated max v(dn_{$case}) from=0.2n to=2.2n
  if gated > half/2
    echo "error: $case set dn while en was low"
    let errors = errors + 1
  end

  foreach edge 1 2
    if $edge = 1
      set start = 2.5n
      set stop = 3.95n
    else
      set start = 4.5n
      set stop = 5.95n
    end

    let delay = -1
    meas tran delay trig v(ck_{$case}) val=$&half td=$start fall=1 targ v($win) val=$&half td=$start rise=1
    if delay <= 0 or delay > 1n
      echo "error: $case decision $edge missing or late"
      let errors = errors + 1
    end

    let loser = 2*half
    meas tran loser max v($lose) from=$start to=$stop
    if loser > half/2
      echo "error: $case losing output reached $&loser V at decision $edge"
      let errors = errors + 1
    end

    let held = -1
    meas tran held find v(q_{$case}) at=$stop
    if index < 2 and held < half
      echo "error: $case q not set at decision $edge"
      let errors = errors + 1
    end
    if index >= 2 and (held > half or held < 0)
      echo "error: $case q not reset at decision $edge"
      let errors = errors + 1
    end

    let scaled = delay*1e9
    echo "delay_{$case}_{$edge}_ns = $&scaled"
    if scaled > worst
      let worst = scaled
    end
  end
  let index = index + 1
end

if errors = 0
  echo "delay_ns = $&worst"
else
  echo "comparator: $&errors wrong or missing decisions, delay_ns withheld"
end
.endc

.end
