* model_follower: held gain and offset of A and B, settling and DAC step
* ==============================================================================
* model_follower.sp  --  follower figures of the channel model
* ==============================================================================

* Included by benches/model.tcl after the corner's header and cells. The
* follower holds a DC input of +2 vstep on the first two samples of B and A
* (10 to 34 ns) and -2 vstep on their next two (42 to 66 ns), into both
* cdacs. The clock, enables and nodesets are those of the follower benches,
* which skip A's first track because its sample comes from the operating
* point. The mean common mode of the held samples goes to the imbalance run.

.param vcm     = 0.8
.param vstep   = 0.15
.param vrefdc  = 0.47
.param tclk    = 2n
.param tlaunch = 0.3n
.param tturn   = 38n

* ------------------------------------------------------------------------------
* Supplies, input and reference
* ------------------------------------------------------------------------------

vsupply    vdd   0 {vdd}
vfollower  vdd_f 0 {vdd}
vground    vss   0 0

* The input starts at the common mode, as in the follower benches, whose
* operating point converges at every corner; starting at +2 vstep, it
* failed at ss_hot on one mismatch sample.
vinput_p source_p 0 pwl(0 {vcm} 2n {vcm} 2.1n {vcm+vstep} {tturn} {vcm+vstep} {tturn+0.1n} {vcm-vstep})
vinput_n source_n 0 pwl(0 {vcm} 2n {vcm} 2.1n {vcm-vstep} {tturn} {vcm-vstep} {tturn+0.1n} {vcm+vstep})
rinput_p source_p vinp 50
rinput_n source_n vinn 50

vreference vref_source 0 {vrefdc}
rreference vref_source vref 10
creference vref 0 4p

* ------------------------------------------------------------------------------
* Clock and logic enables
* ------------------------------------------------------------------------------

* A's period 0 starts at 0 and B's at 8 ns, and each enable leaves its source
* tlaunch after the edge that launches it in the logic, as in the follower
* benches.
vclock    clock_source 0 pulse({vdd} 0 {tclk/2} 50p 50p {tclk/2 - 50p} {tclk})
venable_r reset_source 0 pulse({vdd} 0 {tlaunch} 50p 50p {6n - 50p} {4 * tclk})
venable_s track_source 0 pulse(0 {vdd} {7n + tlaunch} 50p 50p {2n - 50p} {4 * tclk})
vselect_a sel_a_source 0 pulse({vdd} 0 {2n + tlaunch} 50p 50p {12n - 50p} {8 * tclk})
vselect_b sel_b_source 0 pulse(0 {vdd} {6n + tlaunch} 50p 50p {4n - 50p} {8 * tclk})

xbuffer_clk clk   clock_source vdd vss sg13g2_buf_16
xbuffer_r   en_r  reset_source vdd vss sg13g2_buf_4
xbuffer_s   en_s  track_source vdd vss sg13g2_buf_4
xbuffer_a   sel_a sel_a_source vdd vss sg13g2_buf_4
xbuffer_b   sel_b sel_b_source vdd vss sg13g2_buf_4

* The DAC step of A is set by a pulse on dp while its pointer is at bit 6,
* once A holds its first sample, and cleared in A's next period 0.
vdecide   decide_source 0 pwl(0 0 37n 0 37.05n {vdd} 37.5n {vdd} 37.55n 0)
vclear    clear_source  0 pwl(0 {vdd} 1.9n {vdd} 1.95n 0 48n 0 48.05n {vdd} 49.9n {vdd} 49.95n 0)
xbuffer_d decide_a decide_source vdd vss sg13g2_buf_1
xbuffer_c clear_a  clear_source  vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Follower and its loads
* ------------------------------------------------------------------------------

.nodeset v(clk)={vdd} v(en_r)={vdd} v(en_s)=0 v(sel_a)={vdd} v(sel_b)=0
.nodeset v(topb_p)=0 v(topb_n)=0
.nodeset v(x1.en_r_x)={vdd} v(x1.en_r_l)={vdd} v(x1.en_s_x)=0 v(x1.en_s_l)=0
.nodeset v(x1.sel_a_x)={vdd} v(x1.sel_a_n)=0 v(x1.sel_b_x)=0 v(x1.sel_b_n)={vdd}
.option rshunt=1e10

x1 vdd_f vss vinp vinn clk en_r en_s sel_a sel_b topa_p topa_n topb_p topb_n follower

* Both cdacs hold their control latches open with clk at vdd. A's clear and
* pointer come from the bench, B stays cleared.
xdac_a vdd vss vref topa_p topa_n decide_a vss clear_a vdd vss vss vss vss vss vss
+ bita6 bita5 bita4 bita3 bita2 bita1 bita0 vdd cdac_model
xdac_b vdd vss vref topb_p topb_n vss vss vdd vss vss vss vss vss vss vss
+ bitb6 bitb5 bitb4 bitb3 bitb2 bitb1 bitb0 vdd cdac_model

* A comparator on each pair of top plates, disabled and in reset, for its
* input load
xcomparator_a vdd vss vdd vss topa_p topa_n dp_a dn_a q_a qb_a comparator
xcomparator_b vdd vss vdd vss topb_p topb_n dp_b dn_b q_b qb_b comparator
.nodeset v(q_a)=0 v(qb_a)={vdd} v(q_b)=0 v(qb_b)={vdd}

.subckt cdac_model vdd vss vref top_p top_n dp dn clr
+ ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 clk
xdac vdd vss vref top_p top_n dp dn clr
+ ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 clk cdac
.nodeset v(xdac.q_p0)=0 v(xdac.qb_p0)={vdd} v(xdac.q_p1)=0 v(xdac.qb_p1)={vdd}
.nodeset v(xdac.q_p2)=0 v(xdac.qb_p2)={vdd} v(xdac.q_p3)=0 v(xdac.qb_p3)={vdd}
.nodeset v(xdac.q_p4)=0 v(xdac.qb_p4)={vdd} v(xdac.q_p5)=0 v(xdac.qb_p5)={vdd}
.nodeset v(xdac.q_p6)=0 v(xdac.qb_p6)={vdd}
.nodeset v(xdac.q_n0)=0 v(xdac.qb_n0)={vdd} v(xdac.q_n1)=0 v(xdac.qb_n1)={vdd}
.nodeset v(xdac.q_n2)=0 v(xdac.qb_n2)={vdd} v(xdac.q_n3)=0 v(xdac.qb_n3)={vdd}
.nodeset v(xdac.q_n4)=0 v(xdac.qb_n4)={vdd} v(xdac.q_n5)=0 v(xdac.qb_n5)={vdd}
.nodeset v(xdac.q_n6)=0 v(xdac.qb_n6)={vdd}
.ends cdac_model

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.csparam half  = {vdd / 2}
.csparam swing = {4 * vstep}

* Looser tolerances than the follower bench's (abstol 1e-11, chgtol 1e-14,
* 20 ps) moved the held samples by under 0.6 mV and halved the run time.
.option abstol=1e-10 chgtol=1e-13

.control
save v(clk) v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(vref)
+ v(x1.out_p) v(x1.out_n) v(x1.boost_a_p) v(x1.boost_a_n) v(x1.boost_b_p) v(x1.boost_b_n)
tran 100p 67.2n 0 50p
let held_a = v(topa_p) - v(topa_n)
let held_b = v(topb_p) - v(topb_n)
let output = v(x1.out_p) - v(x1.out_n)
let common_a = (v(topa_p) + v(topa_n)) / 2
let common_b = (v(topb_p) + v(topb_n)) / 2
set failed = 0

* Samples of B and A in turn at the rising edges from 10 ns to 66 ns. Each
* is read 0.95 ns after its edge, once the top-plate switch has opened at
* every corner.
let held = vector(8)
let opening = 0
let common = 0
let rise = 0
let index = 0
foreach time 9.5n 17.5n 25.5n 33.5n 41.5n 49.5n 57.5n 65.5n
  let edge = -1
  meas tran edge when v(clk)=$&half rise=1 td=$time
  let read = edge + 0.95n
  let start = edge - 1n
  let opened_p = -1
  let opened_n = -1
  if index % 2 = 0
    meas tran value find held_b at=$&read
    meas tran level find common_b at=$&read
    meas tran opened_p when v(x1.boost_b_p)=$&half fall=1 td=$&edge
    meas tran opened_n when v(x1.boost_b_n)=$&half fall=1 td=$&edge
  else
    meas tran value find held_a at=$&read
    meas tran level find common_a at=$&read
    meas tran opened_p when v(x1.boost_a_p)=$&half fall=1 td=$&edge
    meas tran opened_n when v(x1.boost_a_n)=$&half fall=1 td=$&edge
  end
  if edge < 0 or opened_p < edge or opened_n < edge or opened_p > read or opened_n > read
    echo "error: sample $&index without a clock edge or a top-plate opening before its read"
    set failed = 1
  end
  let held[index] = value
  let common = common + level / 8
  let opening = opening + (max(opened_p, opened_n) - edge) / 8

  * The output charges from its reset level through track; half and nine
  * tenths of the held value are 0.69 and 2.30 time constants on.
  let level_half = value / 2
  let level_most = value * 0.9
  let half_time = -1
  let most_time = -1
  meas tran half_time when output=$&level_half cross=1 td=$&start
  meas tran most_time when output=$&level_most cross=1 td=$&start
  if half_time < start or most_time < half_time
    echo "error: sample $&index does not settle through track"
    set failed = 1
  end
  let rise = rise + (most_time - half_time) / log(5) / 8
  let index = index + 1
end

* A's bit 6 set on the p side lowers topa_p by vref k / 2
meas tran plate_before find v(topa_p) at=36.9n
meas tran plate_after find v(topa_p) at=38.9n
meas tran reference find v(vref) at=38.9n

* The plates are not always emptied in reset, so each held sample takes a
* share m of the same sub-SAR's previous one, h(k) = (1 - m) t(k) + m h(k-1)
* for a target t. The first samples start from the operating point and only
* lead in; the second to fourth give m and the targets at both inputs.
if $failed = 0
  let memory_b = (held[6] - held[4]) / (held[4] - held[2])
  let memory_a = (held[7] - held[5]) / (held[5] - held[3])
  if abs(memory_a) > 0.9 or abs(memory_b) > 0.9
    echo "error: held samples do not settle towards their input"
    set failed = 1
  end
end
if $failed = 0
  let high_b = (held[2] - memory_b * held[0]) / (1 - memory_b)
  let high_a = (held[3] - memory_a * held[1]) / (1 - memory_a)
  let low_b = (held[4] - memory_b * held[2]) / (1 - memory_b)
  let low_a = (held[5] - memory_a * held[3]) / (1 - memory_a)
  let gain_a = (high_a - low_a) / swing
  let gain_b = (high_b - low_b) / swing
  let offset_a_mv = (high_a + low_a) / 2 * 1e3
  let offset_b_mv = (high_b + low_b) / 2 * 1e3
  let attenuation = 2 * (plate_before - plate_after) / reference
  let tau_ns = rise * 1e9
  let open_ns = opening * 1e9
  echo "follower_gain_a = $&gain_a"
  echo "follower_gain_b = $&gain_b"
  echo "follower_offset_a_mv = $&offset_a_mv"
  echo "follower_offset_b_mv = $&offset_b_mv"
  echo "follower_tau_ns = $&tau_ns"
  echo "top_open_ns = $&open_ns"
  echo "reset_memory_a = $&memory_a"
  echo "reset_memory_b = $&memory_b"
  echo "dac_attenuation = $&attenuation"
  echo "held_common_v = $&common"
else
  echo "error: follower figures withheld"
end
.endc
