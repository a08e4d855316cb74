* comparator delay against differential input
* ==============================================================================
* comparator_sweep.sp  --  decision delay from 0.1 mV to 100 mV
* ==============================================================================

.param tclk  = 2n
.param level = 0.2

* ------------------------------------------------------------------------------
* Supplies, clock and enable
* ------------------------------------------------------------------------------

vsupply  vdd 0 {vdd}
vclock   clock_source 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclock   clock_source clock_drive 50
venable  enable_source 0 pulse(0 {vdd} {tclk+100p} 50p 50p 20n 40n)
renable  enable_source enable_drive 50

* ------------------------------------------------------------------------------
* One comparator per input
* ------------------------------------------------------------------------------

* Loaded as in the comparator_block bench: an inv_8 on each decision output,
* close to the bit latches of a cdac, and 300 fF of top plate on each input.
.subckt block vdd clock_drive enable_drive clk dp dn vdiff=1m
xclock_buffer  clk clock_drive  vdd 0 sg13g2_buf_4
xenable_buffer en  enable_drive vdd 0 sg13g2_buf_1
vinput_p source_p 0 {level+vdiff/2}
vinput_n source_n 0 {level-vdiff/2}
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

xin_1 vdd clock_drive enable_drive ck_1 dp_1 dn_1 block vdiff=0.1m
xin_2 vdd clock_drive enable_drive ck_2 dp_2 dn_2 block vdiff=0.3m
xin_3 vdd clock_drive enable_drive ck_3 dp_3 dn_3 block vdiff=1m
xin_4 vdd clock_drive enable_drive ck_4 dp_4 dn_4 block vdiff=3m
xin_5 vdd clock_drive enable_drive ck_5 dp_5 dn_5 block vdiff=10m
xin_6 vdd clock_drive enable_drive ck_6 dp_6 dn_6 block vdiff=30m
xin_7 vdd clock_drive enable_drive ck_7 dp_7 dn_7 block vdiff=100m

* ------------------------------------------------------------------------------
* Delay of the second enabled evaluation
* ------------------------------------------------------------------------------

* An input that is not decided within the low phase prints no delay, and the
* sweep file marks it with -1.
.control
save vdd ck_1 dp_1 ck_2 dp_2 ck_3 dp_3 ck_4 dp_4 ck_5 dp_5 ck_6 dp_6 ck_7 dp_7
tran 2p 4.2n
meas tran level avg v(vdd) from=0.5n to=4n > /dev/null
let half = level/2
compose inputs values 0.1m 0.3m 1m 3m 10m 30m 100m
echo "* input_v delay_s" > sweep.txt
let index = 0
foreach n 1 2 3 4 5 6 7
  let delay = -1
  meas tran delay trig v(ck_{$n}) val=$&half td=2.5n fall=1 targ v(dp_{$n}) val=$&half td=2.5n rise=1 > /dev/null
  let input = inputs[index]
  if delay > 0 and delay < 1n
    let scaled = delay*1e9
    echo "delay_{$n}_ns = $&scaled"
  else
    let delay = -1
  end
  echo "$&input $&delay" >> sweep.txt
  if index = 2
    let delay_1mv = delay
  end
  if index = 4
    let delay_10mv = delay
  end
  let index = index + 1
end

* Regeneration time constant from the decade between 1 mV and 10 mV, where
* the delay falls as tau ln(10) per decade
if delay_1mv > 0 and delay_10mv > 0
  let tau_ps = 1e12 * (delay_1mv - delay_10mv) / ln(10)
  echo "tau_ps = $&tau_ps"
end
.endc

.end
