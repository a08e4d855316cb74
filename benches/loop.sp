* one-bit loop bench: comparator decision through its bit latch and DAC
* ==============================================================================
* loop.sp  --  one decision of the bit loop at four residues
* ==============================================================================

.include ../spice/subsar.sp

.param vcm    = 0.3
.param vrefdc = 0.47
.param tclk   = 2n
.param tlogic = 150p

.csparam supply    = {vdd}
.csparam reference = {vrefdc}
.csparam half      = {vdd/2}

* ------------------------------------------------------------------------------
* One sub-SAR with its boundary cells and a preset residue
* ------------------------------------------------------------------------------

* The top plates are held at their residue by the bench until 3 ns, while the
* reference and the bottom plates charge from the initial conditions, and
* then float as in the channel.
.subckt loop_case vdd vss clock_source en_source clr_source ptr6_source ptr5_source
+ hold bit6_out top_p top_n residue=3m
vreference   vref_source vss {vrefdc}
rreference   vref_source vref_pin 10
xref_switch  vref_pin vdd vref vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
xref_decap   vref vss cap_cmim w=60u l=60u m=2

vpreset_p    preset_p vss {vcm + residue / 2}
vpreset_n    preset_n vss {vcm - residue / 2}
spreset_p    preset_p top_p hold vss preset
spreset_n    preset_n top_n hold vss preset
.model preset sw vt=0.5 vh=0.1 ron=100 roff=1e12

xclock       clock clock_source vdd vss sg13g2_buf_4
xbuffer_en   en    en_source    vdd vss sg13g2_buf_1
xbuffer_clr  clr   clr_source   vdd vss sg13g2_buf_1
xbuffer_ptr6 ptr6  ptr6_source  vdd vss sg13g2_buf_1
xbuffer_ptr5 ptr5  ptr5_source  vdd vss sg13g2_buf_1

xsubsar vdd vss vref top_p top_n clock en clr ptr6 ptr5 vss vss vss vss vss
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 decision decision_b subsar

xgate_bit6   bit6_out  bit6 vdd vss sg13g2_buf_1
xgate_bit5   bit5_out  bit5 vdd vss sg13g2_buf_1
xgate_q      q_out     decision   vdd vss sg13g2_inv_1
xgate_qb     qb_out    decision_b vdd vss sg13g2_inv_1
.ends loop_case

* ------------------------------------------------------------------------------
* Stimulus: clock from 1 ns, MSB evaluation in the low phase from 4 ns
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vground vss 0 0

vclock  clock_pulse 0 pulse(0 {vdd} 1n 50p 50p {tclk/2-50p} {tclk})
rclock  clock_pulse clock_source 50

* The operating point fails at ss_hot, so the run starts from zero (uic) with
* the top plates held until 3 ns.
vhold   hold 0 pwl(0 1 3n 1 3.01n 0)

* Logic-like edges 150 ps after the rising clock edges
ven     en_source   0 pwl(0 0 {3n+tlogic} 0 {3n+tlogic+50p} {vdd})
vclr    clr_source  0 pwl(0 {vdd} {3n+tlogic} {vdd} {3n+tlogic+50p} 0)
vptr6   ptr6_source 0 pwl(0 0 {3n+tlogic} 0 {3n+tlogic+50p} {vdd} {5n+tlogic} {vdd} {5n+tlogic+50p} 0)
vptr5   ptr5_source 0 pwl(0 0 {5n+tlogic} 0 {5n+tlogic+50p} {vdd})

xplus_small  vdd vss clock_source en_source clr_source ptr6_source ptr5_source hold bit_ps tps_p tps_n loop_case residue=3m
xminus_small vdd vss clock_source en_source clr_source ptr6_source ptr5_source hold bit_ms tms_p tms_n loop_case residue=-3m
xplus_large  vdd vss clock_source en_source clr_source ptr6_source ptr5_source hold bit_pl tpl_p tpl_n loop_case residue=30m
xminus_large vdd vss clock_source en_source clr_source ptr6_source ptr5_source hold bit_ml tml_p tml_n loop_case residue=-30m

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
save v(bit_ps) v(bit_ms) v(bit_pl) v(bit_ml) v(clock_source)
save v(tps_p) v(tps_n) v(tms_p) v(tms_n) v(tpl_p) v(tpl_n) v(tml_p) v(tml_n)
save v(xplus_small.xsubsar.xdac.gate_gnd_p5) v(xplus_small.xsubsar.xdac.gate_gnd_n5)
save v(xminus_small.xsubsar.xdac.gate_gnd_p5) v(xminus_small.xsubsar.xdac.gate_gnd_n5)
save v(xplus_large.xsubsar.xdac.gate_gnd_p5) v(xplus_large.xsubsar.xdac.gate_gnd_n5)
save v(xminus_large.xsubsar.xdac.gate_gnd_p5) v(xminus_large.xsubsar.xdac.gate_gnd_n5)
tran 2p 6n 0 5p uic

* Residue on the top plates just before the evaluation edge
let top_ps = v(tps_p) - v(tps_n)
let top_ms = v(tms_p) - v(tms_n)
let top_pl = v(tpl_p) - v(tpl_n)
let top_ml = v(tml_p) - v(tml_n)
meas tran residue_ps_v find top_ps at=3.9n
meas tran residue_ms_v find top_ms at=3.9n
meas tran residue_pl_v find top_pl at=3.9n
meas tran residue_ml_v find top_ml at=3.9n

* Stored bit at the end of the high phase after the decision
meas tran bit_ps_v find v(bit_ps) at=5.9n
meas tran bit_ms_v find v(bit_ms) at=5.9n
meas tran bit_pl_v find v(bit_pl) at=5.9n
meas tran bit_ml_v find v(bit_ml) at=5.9n
let bit_plus_3mv   = bit_ps_v gt supply / 2
let bit_minus_3mv  = bit_ms_v gt supply / 2
let bit_plus_30mv  = bit_pl_v gt supply / 2
let bit_minus_30mv = bit_ml_v gt supply / 2
print bit_plus_3mv bit_minus_3mv bit_plus_30mv bit_minus_30mv

* The held decision must not set the next bit when the pointer moves. The
* gates of bit 5's ground switches show whether its latches were set; the
* bottom plates themselves dip by tens of mV through the top plate while bit
* 6 switches, with the latches untouched, so they cannot tell.
meas tran high_p5_ps max v(xplus_small.xsubsar.xdac.gate_gnd_p5) from=5n to=5.95n
meas tran high_n5_ps max v(xplus_small.xsubsar.xdac.gate_gnd_n5) from=5n to=5.95n
meas tran high_p5_ms max v(xminus_small.xsubsar.xdac.gate_gnd_p5) from=5n to=5.95n
meas tran high_n5_ms max v(xminus_small.xsubsar.xdac.gate_gnd_n5) from=5n to=5.95n
meas tran high_p5_pl max v(xplus_large.xsubsar.xdac.gate_gnd_p5) from=5n to=5.95n
meas tran high_n5_pl max v(xplus_large.xsubsar.xdac.gate_gnd_n5) from=5n to=5.95n
meas tran high_p5_ml max v(xminus_large.xsubsar.xdac.gate_gnd_p5) from=5n to=5.95n
meas tran high_n5_ml max v(xminus_large.xsubsar.xdac.gate_gnd_n5) from=5n to=5.95n
let limit = 0.25 * supply
let next_bit_disturbed = (high_p5_ps gt limit) | (high_n5_ps gt limit) | (high_p5_ms gt limit) | (high_n5_ms gt limit) | (high_p5_pl gt limit) | (high_n5_pl gt limit) | (high_p5_ml gt limit) | (high_n5_ml gt limit)
print next_bit_disturbed

* Settling of the top-plate difference to 1.5 mV after the evaluation edge
meas tran edge_time when v(clock_source)=$&half fall=1 td=3.5n
meas tran final_ps_v find top_ps at=5.9n
meas tran final_ms_v find top_ms at=5.9n
let before = time lt 5.9n
let error_ps = abs(top_ps - final_ps_v) * before
let error_ms = abs(top_ms - final_ms_v) * before
meas tran settle_ps when error_ps=1.5m cross=last
meas tran settle_ms when error_ms=1.5m cross=last
let settle = (settle_ps gt settle_ms) * settle_ps + (settle_ps le settle_ms) * settle_ms
let loop_ns = 1e9 * (settle - edge_time)
print loop_ns
.endc

.end
