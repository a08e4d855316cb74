* ==============================================================================
* cdac_cleared.sp  --  cdac whose bit latches start cleared
* ==============================================================================

* With clr and ptr low every bit latch is bistable, and the operating point
* of the benches around the drawn follower fails at the slow corners unless
* the latches are given a starting state. ngspice applies a .nodeset inside a
* subcircuit to each of its instances.

.subckt cdac_cleared vdd vss vref top_p top_n dp dn clr
+ ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 clk

xdac vdd vss vref top_p top_n dp dn clr
+ ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 clk cdac

* p side
.nodeset v(xdac.q_p0)=0 v(xdac.qb_p0)={vdd} v(xdac.q_p1)=0 v(xdac.qb_p1)={vdd}
.nodeset v(xdac.q_p2)=0 v(xdac.qb_p2)={vdd} v(xdac.q_p3)=0 v(xdac.qb_p3)={vdd}
.nodeset v(xdac.q_p4)=0 v(xdac.qb_p4)={vdd} v(xdac.q_p5)=0 v(xdac.qb_p5)={vdd}
.nodeset v(xdac.q_p6)=0 v(xdac.qb_p6)={vdd}

* n side
.nodeset v(xdac.q_n0)=0 v(xdac.qb_n0)={vdd} v(xdac.q_n1)=0 v(xdac.qb_n1)={vdd}
.nodeset v(xdac.q_n2)=0 v(xdac.qb_n2)={vdd} v(xdac.q_n3)=0 v(xdac.qb_n3)={vdd}
.nodeset v(xdac.q_n4)=0 v(xdac.qb_n4)={vdd} v(xdac.q_n5)=0 v(xdac.qb_n5)={vdd}
.nodeset v(xdac.q_n6)=0 v(xdac.qb_n6)={vdd}

.ends cdac_cleared
