* comparator block testbench, 3 mV of both signs at both ends of the CM range
* ==============================================================================
* comparator_block.sp  --  decision delay of the comparator alone
* ==============================================================================

.param vdiff = 3m
.param tclk  = 2n

* ------------------------------------------------------------------------------
* Supplies, clock and enable
* ------------------------------------------------------------------------------

vsupply  vdd 0 {vdd}
vclock   clock_source 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclock   clock_source clock_drive 50
venable  enable_source 0 pulse(0 {vdd} {tclk+100p} 50p 50p 20n 40n)
renable  enable_source enable_drive 50

* ------------------------------------------------------------------------------
* One comparator per common mode
* ------------------------------------------------------------------------------

* Each decision output drives an inv_8, close to the input load of the
* bit latches of a cdac.
.subckt block vdd clock_drive enable_drive clk dp dn level=0.3 sign=1
xclock_buffer  clk clock_drive  vdd 0 sg13g2_buf_4
xenable_buffer en  enable_drive vdd 0 sg13g2_buf_1
vinput_p source_p 0 {level+sign*vdiff/2}
vinput_n source_n 0 {level-sign*vdiff/2}
rinput_p source_p inp 10k
rinput_n source_n inn 10k
cplate_p inp 0 300f
cplate_n inn 0 300f
xcomparator vdd 0 clk en inp inn dp dn q qb comparator
xdp_load dp_load dp vdd 0 sg13g2_inv_8
xdn_load dn_load dn vdd 0 sg13g2_inv_8
xq_load  q_load  q  vdd 0 sg13g2_inv_1
xqb_load qb_load qb vdd 0 sg13g2_inv_1
.ends block

* Both signs, so that an offset cannot pass for speed
xlow_p  vdd clock_drive enable_drive ck_low_p  dp_low_p  dn_low_p  block level=0.08       sign=1
xhigh_p vdd clock_drive enable_drive ck_high_p dp_high_p dn_high_p block level={vcm_high} sign=1
xlow_n  vdd clock_drive enable_drive ck_low_n  dp_low_n  dn_low_n  block level=0.08       sign=-1
xhigh_n vdd clock_drive enable_drive ck_high_n dp_high_n dn_high_n block level={vcm_high} sign=-1

* ------------------------------------------------------------------------------
* Delay of the second enabled evaluation
* ------------------------------------------------------------------------------

.control
save vdd ck_low_p dp_low_p dn_low_p ck_high_p dp_high_p dn_high_p
save ck_low_n dp_low_n dn_low_n ck_high_n dp_high_n dn_high_n
tran 2p 4.2n
meas tran level avg v(vdd) from=0.5n to=4n > /dev/null
let half = level/2
let worst = 0
let errors = 0
let index = 0
foreach case low_p high_p low_n high_n
  if index lt 2
    set win = dp_{$case}
    set lose = dn_{$case}
  else
    set win = dn_{$case}
    set lose = dp_{$case}
  end
  let delay = -1
  meas tran delay trig v(ck_{$case}) val=$&half td=2.5n fall=1 targ v($win) val=$&half td=2.5n rise=1 > /dev/null
  let loser = 2*half
  meas tran loser max v($lose) from=2.5n to=3.95n > /dev/null
  if delay <= 0 or delay > 1.2n or loser > half/2
    echo "error: $case decision missing or both outputs high"
    let errors = errors + 1
  end
  let scaled = delay*1e9
  echo "delay_{$case}_ns = $&scaled"
  if scaled > worst
    let worst = scaled
  end
  let index = index + 1
end
if errors = 0
  echo "delay_ns = $&worst"
end
.endc

.end
