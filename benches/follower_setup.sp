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
.include cdac_cleared.sp

xdac_a vdd vss vref topa_p topa_n vss vss vdd vss vss vss vss vss vss vss
+ bita6 bita5 bita4 bita3 bita2 bita1 bita0 vdd cdac_cleared
xdac_b vdd vss vref topb_p topb_n vss vss vdd vss vss vss vss vss vss vss
+ bitb6 bitb5 bitb4 bitb3 bitb2 bitb1 bitb0 vdd cdac_cleared
