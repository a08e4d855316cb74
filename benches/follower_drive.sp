* ==============================================================================
* follower_drive.sp  --  tone, clock and enables of the follower benches
* ==============================================================================

.param fin      = 58.59375meg
.param vcm      = 0.8
.param vpeak    = 0.2
.param tclk     = 2n
.param tlaunch  = 0.3n
.param tfirst   = 18.15n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsupply    vdd   0 {vdd}
vfollower  vdd_f 0 {vdd}
vground    vss   0 0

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
* edge that launches it in the logic, a whole period before the edge that
* closes its latch in the follower: en_s on a falling edge, en_r, sel_a and
* sel_b on a rising edge. The first track phase of A is skipped.
vclock    clock_source 0 pulse({vdd} 0 {tclk/2} 50p 50p {tclk/2 - 50p} {tclk})
venable_r reset_source 0 pulse({vdd} 0 {tlaunch} 50p 50p {6n - 50p} {4 * tclk})
venable_s track_source 0 pulse(0 {vdd} {7n + tlaunch} 50p 50p {2n - 50p} {4 * tclk})
vselect_a sel_a_source 0 pulse({vdd} 0 {2n + tlaunch} 50p 50p {12n - 50p} {8 * tclk})
vselect_b sel_b_source 0 pulse(0 {vdd} {6n + tlaunch} 50p 50p {4n - 50p} {8 * tclk})

* The clock comes through a buf_16, as on the channel's clk pin.
xbuffer_clk clk   clock_source vdd vss sg13g2_buf_16
xbuffer_r   en_r  reset_source vdd vss sg13g2_buf_4
xbuffer_s   en_s  track_source vdd vss sg13g2_buf_4
xbuffer_a   sel_a sel_a_source vdd vss sg13g2_buf_4
xbuffer_b   sel_b sel_b_source vdd vss sg13g2_buf_4

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------

* The operating point starts in A's reset from these levels. With the control
* latches it converges at ss_cold only with a 10 Gohm shunt on every node,
* which leaks about 0.1 nA and moves a held sample by microvolts.
.nodeset v(clk)={vdd} v(en_r)={vdd} v(en_s)=0 v(sel_a)={vdd} v(sel_b)=0
.nodeset v(topb_p)=0 v(topb_n)=0
.nodeset v(x1.en_r_x)={vdd} v(x1.en_r_l)={vdd} v(x1.en_s_x)=0 v(x1.en_s_l)=0
.nodeset v(x1.sel_a_x)={vdd} v(x1.sel_a_n)=0 v(x1.sel_b_x)=0 v(x1.sel_b_n)={vdd}
.option rshunt=1e10

x1 vdd_f vss vinp vinn clk en_r en_s sel_a sel_b topa_p topa_n topb_p topb_n follower
