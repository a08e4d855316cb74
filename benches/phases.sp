* phases bench: top-plate switch opening after the sampling clock edge
* ==============================================================================
* phases.sp  --  follower phase timing into two sub-SAR DACs, four samples
* ==============================================================================

* The follower bench judges the same opening over 32 samples of the tone in
* about 8 minutes; this one takes four samples, two from each sub-SAR, so
* that a row on the phase timing can run at every corner in CI quickly.

.param fin      = 58.59375meg
.param vcm      = 0.8
.param vpeak    = 0.2
.param vrefdc   = 0.47
.param tclk     = 2n
.param tlaunch  = 0.3n
.param tfirst   = 18.15n

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vsupply    vdd   0 {vdd}
vfollower  vdd_f 0 {vdd}
vground    vss   0 0
vreference vref_source 0 {vrefdc}
rreference vref_source vref 10
creference vref 0 4p

* ------------------------------------------------------------------------------
* Input tone
* ------------------------------------------------------------------------------

* The phase puts sample 2 on a rising zero crossing of vinp, so sample 10
* sits on its negative peak and sample 26 on its positive peak.
vinput_p source_p 0 sin({vcm} {vpeak}  {fin} 0 0 {-360 * fin * tfirst})
vinput_n source_n 0 sin({vcm} {-vpeak} {fin} 0 0 {-360 * fin * tfirst})
rinput_p source_p vinp 50
rinput_n source_n vinn 50

* ------------------------------------------------------------------------------
* Clock and logic enables
* ------------------------------------------------------------------------------

* A's period 0 starts at 0 and B's at 8 ns, so the run opens in A's reset with
* its top plates grounded. Each enable leaves its source tlaunch after the
* clock edge that would launch it.
vclock    clock_source 0 pulse({vdd} 0 {tclk/2} 50p 50p {tclk/2 - 50p} {tclk})
venable_r reset_source 0 pulse({vdd} 0 {1n + tlaunch} 50p 50p {6n - 50p} {4 * tclk})
venable_s track_source 0 pulse(0 {vdd} {tlaunch} 50p 50p {2n - 50p} {4 * tclk})
vselect_a sel_a_source 0 pulse({vdd} 0 {3n + tlaunch} 50p 50p {12n - 50p} {8 * tclk})
vselect_b sel_b_source 0 pulse(0 {vdd} {7n + tlaunch} 50p 50p {4n - 50p} {8 * tclk})

xbuffer_clk clk   clock_source vdd vss sg13g2_buf_4
xbuffer_r   en_r  reset_source vdd vss sg13g2_buf_4
xbuffer_s   en_s  track_source vdd vss sg13g2_buf_4
xbuffer_a   sel_a sel_a_source vdd vss sg13g2_buf_4
xbuffer_b   sel_b sel_b_source vdd vss sg13g2_buf_4

* ------------------------------------------------------------------------------
* Follower and its loads
* ------------------------------------------------------------------------------

* The operating point starts in A's reset. Without these hints it fails at
* ss_cold, because B's top plates float until its own first reset.
.nodeset v(clk)={vdd} v(en_r)={vdd} v(en_s)=0 v(sel_a)={vdd} v(sel_b)=0
.nodeset v(topb_p)=0 v(topb_n)=0

x1 vdd_f vss vinp vinn clk en_r en_s sel_a sel_b topa_p topa_n topb_p topb_n follower

* Both arrays stay in their sampling state with bottom plates at vref
xdac_a vdd vss vref topa_p topa_n vss vss vdd vss vss vss vss vss vss vss
+ bita6 bita5 bita4 bita3 bita2 bita1 bita0 cdac
xdac_b vdd vss vref topb_p topb_n vss vss vdd vss vss vss vss vss vss vss
+ bitb6 bitb5 bitb4 bitb3 bitb2 bitb1 bitb0 cdac

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.csparam half   = {vdd / 2}
.csparam upper  = {0.9 * vdd}

.option abstol=1e-10 chgtol=1e-13

.control
save v(clk) v(x1.gate_a) v(x1.gate_b)
+ v(x1.boost_a_p) v(x1.boost_a_n) v(x1.boost_b_p) v(x1.boost_b_n)
tran 100p 46n 0 20p

* Samples fall on the clock edges at 2 ns + 8 ns k, A on even k; samples 2
* to 5 are timed.
let open_worst = 0
let failures = 0
let sample = 2
while sample < 6
  let search = 1.5n + 8n * sample
  let edge = -1
  let opened_p = -1
  let opened_n = -1
  let closing = -1
  meas tran edge when v(clk)=$&half rise=1 td=$&search
  if sample % 2 = 0
    meas tran closing when v(x1.gate_a)=$&upper fall=1 td=$&edge
    meas tran opened_p when v(x1.boost_a_p)=$&half fall=1 td=$&edge
    meas tran opened_n when v(x1.boost_a_n)=$&half fall=1 td=$&edge
  else
    meas tran closing when v(x1.gate_b)=$&upper fall=1 td=$&edge
    meas tran opened_p when v(x1.boost_b_p)=$&half fall=1 td=$&edge
    meas tran opened_n when v(x1.boost_b_n)=$&half fall=1 td=$&edge
  end
  if edge < 0 | closing < edge | opened_p < closing | opened_n < closing
    let failures = failures + 1
  end
  let opened = opened_p
  if opened_n > opened_p
    let opened = opened_n
  end
  let open_time = opened - edge
  if open_time > open_worst
    let open_worst = open_time
  end
  let sample = sample + 1
end

if failures > 0
  echo "error: $&failures samples without a clock edge or a top-plate opening"
else
  let top_open_ns = open_worst * 1e9
  print top_open_ns
end
.endc

.end
