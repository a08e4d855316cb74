* ==============================================================================
* follower_setup.sp  --  follower into two sub-SAR DACs, shared by its benches
* ==============================================================================

* Included by the follower, phases and follower_skew benches: the coherent
* tone from 50 ohm, the clock and logic enables through kit buffers, and the
* follower loaded by both cdacs in their sampling state.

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

* Both arrays stay in their sampling state with bottom plates at vref. Their
* clk pins sit at vdd, which holds every control latch open.
xdac_a vdd vss vref topa_p topa_n vss vss vdd vss vss vss vss vss vss vss
+ bita6 bita5 bita4 bita3 bita2 bita1 bita0 vdd cdac
xdac_b vdd vss vref topb_p topb_n vss vss vdd vss vss vss vss vss vss vss
+ bitb6 bitb5 bitb4 bitb3 bitb2 bitb1 bitb0 vdd cdac
