* ==============================================================================
* follower_setup.sp  --  follower into two sub-SAR DACs, shared by its benches
* ==============================================================================

* Included by the follower, phases and follower_skew benches: the follower
* with its shared tone, clock and enables, loaded by both cdacs in their
* sampling state.

.include follower_drive.sp

.param vrefdc   = 0.47

vreference vref_source 0 {vrefdc}
rreference vref_source vref 10
creference vref 0 4p

* Both arrays stay in their sampling state with bottom plates at vref. Their
* clk pins sit at vdd, which holds every control latch open.
xdac_a vdd vss vref topa_p topa_n vss vss vdd vss vss vss vss vss vss vss
+ bita6 bita5 bita4 bita3 bita2 bita1 bita0 vdd cdac
xdac_b vdd vss vref topb_p topb_n vss vss vdd vss vss vss vss vss vss vss
+ bitb6 bitb5 bitb4 bitb3 bitb2 bitb1 bitb0 vdd cdac

* Bit latches cleared
* Every bit latch is bistable with clr and ptr low, and the operating point
* of the drawn follower's benches failed at ss_cold or ss_hot without a
* starting state for them.
.nodeset v(xdac_a.q_p0)=0 v(xdac_a.qb_p0)={vdd} v(xdac_a.q_p1)=0 v(xdac_a.qb_p1)={vdd} v(xdac_a.q_p2)=0 v(xdac_a.qb_p2)={vdd} v(xdac_a.q_p3)=0 v(xdac_a.qb_p3)={vdd}
.nodeset v(xdac_a.q_p4)=0 v(xdac_a.qb_p4)={vdd} v(xdac_a.q_p5)=0 v(xdac_a.qb_p5)={vdd} v(xdac_a.q_p6)=0 v(xdac_a.qb_p6)={vdd}
.nodeset v(xdac_a.q_n0)=0 v(xdac_a.qb_n0)={vdd} v(xdac_a.q_n1)=0 v(xdac_a.qb_n1)={vdd} v(xdac_a.q_n2)=0 v(xdac_a.qb_n2)={vdd} v(xdac_a.q_n3)=0 v(xdac_a.qb_n3)={vdd}
.nodeset v(xdac_a.q_n4)=0 v(xdac_a.qb_n4)={vdd} v(xdac_a.q_n5)=0 v(xdac_a.qb_n5)={vdd} v(xdac_a.q_n6)=0 v(xdac_a.qb_n6)={vdd}
.nodeset v(xdac_b.q_p0)=0 v(xdac_b.qb_p0)={vdd} v(xdac_b.q_p1)=0 v(xdac_b.qb_p1)={vdd} v(xdac_b.q_p2)=0 v(xdac_b.qb_p2)={vdd} v(xdac_b.q_p3)=0 v(xdac_b.qb_p3)={vdd}
.nodeset v(xdac_b.q_p4)=0 v(xdac_b.qb_p4)={vdd} v(xdac_b.q_p5)=0 v(xdac_b.qb_p5)={vdd} v(xdac_b.q_p6)=0 v(xdac_b.qb_p6)={vdd}
.nodeset v(xdac_b.q_n0)=0 v(xdac_b.qb_n0)={vdd} v(xdac_b.q_n1)=0 v(xdac_b.qb_n1)={vdd} v(xdac_b.q_n2)=0 v(xdac_b.qb_n2)={vdd} v(xdac_b.q_n3)=0 v(xdac_b.qb_n3)={vdd}
.nodeset v(xdac_b.q_n4)=0 v(xdac_b.qb_n4)={vdd} v(xdac_b.q_n5)=0 v(xdac_b.qb_n5)={vdd} v(xdac_b.q_n6)=0 v(xdac_b.qb_n6)={vdd}
