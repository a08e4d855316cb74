* ==============================================================================
* interface_setup.sp  --  one sub-SAR clocked through its MSB period
* ==============================================================================

* Included by the interface and default_pulse benches.

.include ../spice/subsar.sp

.param vcm      = 0.3
.param residue  = 30m
.param vrefdc   = 0.47
.param tclk     = 2n

* Logic delay after its launching edge, the stand-ins of the channel bench
* until the routed logic reports its own: 1.0 ns at ss, 0.5 ns at tt and
* 0.3 ns at ff, told apart by the supply of the corner.
.param tlogic = {vdd > 1.3 ? 0.3n : (vdd > 1.15 ? 0.5n : 1.0n)}

* Moved by the searches: edges of ptr6 and clr around the falling edge at 3 ns
.param tpointer      = {1n + tlogic}
.param tpointer_back = {3n + tlogic}
.param tclear        = {1n + tlogic}
.param pointer_first = 0
.param clear_first   = 1

.csparam supply = {vdd}
.csparam low    = {0.1 * vdd}
.csparam mid    = {0.5 * vdd}
.csparam high   = {0.9 * vdd}

* ------------------------------------------------------------------------------
* Supplies, reference and clock
* ------------------------------------------------------------------------------

vsupply    vdd 0 {vdd}
vground    vss 0 0
vreference vref_source vss {vrefdc}
rreference vref_source vref_pin 10
xref_switch vref_pin vdd vref vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
+ as=6.8p ad=5.8p ps=49u pd=42u
xref_decap  vref vss cap_cmim w=60u l=60u m=2

* The channel's clock buffer, with the follower and the other sub-SAR as a
* lumped load
vclock   clock_pulse 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclock   clock_pulse clock_source 50
xclock   clock clock_source vdd vss sg13g2_buf_16
cclock   clock vss 60f

* ------------------------------------------------------------------------------
* Controls, launched like the logic's on the falling edges
* ------------------------------------------------------------------------------

* en and clr for the MSB period from 2 ns, ptr6 for its evaluation from 3 ns
* and ptr5 for the next; the top plates are held at the residue until 2.6 ns,
* where the follower's delayed top-plate switch lets go.
ven   en_source   0 pwl(0 0 {1n+tlogic} 0 {1n+tlogic+50p} {vdd})
vclr  clr_source  0 pwl(0 {clear_first*vdd} {tclear} {clear_first*vdd} {tclear+50p} {(1-clear_first)*vdd})
vptr6 ptr6_source 0 pwl(0 {pointer_first*vdd} {tpointer} {pointer_first*vdd} {tpointer+50p} {(1-pointer_first)*vdd}
+ {tpointer_back} {(1-pointer_first)*vdd} {tpointer_back+50p} {pointer_first*vdd})
vptr5 ptr5_source 0 pwl(0 0 {3n+tlogic} 0 {3n+tlogic+50p} {vdd})
vhold hold 0 pwl(0 1 2.6n 1 2.61n 0)

xbuffer_en   en    en_source   vdd vss sg13g2_buf_1
xbuffer_clr  clr   clr_source  vdd vss sg13g2_buf_1
xbuffer_ptr6 ptr6  ptr6_source vdd vss sg13g2_buf_1
xbuffer_ptr5 ptr5  ptr5_source vdd vss sg13g2_buf_1

vpreset_p preset_p vss {vcm + residue / 2}
vpreset_n preset_n vss {vcm - residue / 2}
spreset_p preset_p top_p hold vss preset
spreset_n preset_n top_n hold vss preset
.model preset sw vt=0.5 vh=0.1 ron=100 roff=1e12

* ------------------------------------------------------------------------------
* Sub-SAR and its boundary gates
* ------------------------------------------------------------------------------

xsubsar vdd vss vref top_p top_n clock en clr ptr6 ptr5 vss vss vss vss vss
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 decision decision_b subsar

xgate_bit6 bit6_out bit6       vdd vss sg13g2_buf_1
xgate_bit5 bit5_out bit5       vdd vss sg13g2_buf_1
xgate_q    q_out    decision   vdd vss sg13g2_inv_1
xgate_qb   qb_out   decision_b vdd vss sg13g2_inv_1
