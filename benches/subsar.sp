* sub-SAR bench: stored bit against its capacitor around undecided residues
* ==============================================================================
* subsar.sp  --  bit latches, default decision and exclusion of one sub-SAR
* ==============================================================================

.include ../spice/subsar.sp

.param vcm      = 0.3
.param vrefdc   = 0.47
.param tclk     = 2n
.param tcase    = 8n
.param steps    = 48
.param first    = 0.05m
.param step     = 0.02m

* Logic delay after its launching edge, the stand-ins of the channel bench:
* 1.0 ns at ss, 0.5 ns at tt and 0.3 ns at ff, told apart by the supply.
.param tlogic = {vdd > 1.3 ? 0.3n : (vdd > 1.15 ? 0.5n : 1.0n)}

.csparam supply    = {vdd}
.csparam reference = {vrefdc}
.csparam cases     = {2 * steps}
.csparam period    = {tcase}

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
* Cases
* ------------------------------------------------------------------------------

* Case k spans four clock periods from 8 ns (k + 1). The first period clears
* the latches, as the reset period of a conversion does. Bit 6 is decided in
* the second period with the residue preset in its high phase, and bit 3 in
* the third, preset again, with bit 6's capacitor switched as in a
* conversion. The fourth period takes bit 3's default pulse, and both bits are
* read at its end. clr, ptr6 and ptr3 are launched on the falling edges a
* period ahead, like the logic's.
vclr  clr_source  0 pulse(0 {vdd} {tcase-1n+tlogic} 50p 50p 1.95n {tcase})
vptr6 ptr6_source 0 pulse(0 {vdd} {tcase+1n+tlogic} 50p 50p 1.95n {tcase})
vptr3 ptr3_source 0 pulse(0 {vdd} {tcase+3n+tlogic} 50p 50p 1.95n {tcase})
vhold hold 0 pulse(0 1 0.1n 10p 10p 0.85n {tclk})
ven   en_source 0 pwl(0 0 0.5n 0 0.55n {vdd})

xbuffer_en   en   en_source   vdd vss sg13g2_buf_1
xbuffer_clr  clr  clr_source  vdd vss sg13g2_buf_1
xbuffer_ptr6 ptr6 ptr6_source vdd vss sg13g2_buf_1
xbuffer_ptr3 ptr3 ptr3_source vdd vss sg13g2_buf_1

* Residue of case k: 0.05 mV + 0.02 mV (k mod 48), up to 0.99 mV, positive
* for the first 48 cases and negative for the next. At ss_cold the decisions
* of about 0.4 to 1 mV meet the rising edge and those below are left to the
* default. The residue steps 1 ns before each case, while the preset
* switches are open.
bcase    case  0 v = floor((time + 1n) / {tcase}) - 1
bresidue residue 0 v = (v(case) < {steps} ? 1 : -1)
+ * ({first} + {step} * (v(case) - {steps} * floor(v(case) / {steps})))
bpreset_p preset_p 0 v = {vcm} + v(residue) / 2
bpreset_n preset_n 0 v = {vcm} - v(residue) / 2
spreset_p preset_p top_p hold 0 preset
spreset_n preset_n top_n hold 0 preset
.model preset sw vt=0.5 vh=0.1 ron=100 roff=1e12

* ------------------------------------------------------------------------------
* Sub-SAR and its boundary gates
* ------------------------------------------------------------------------------

xsubsar vdd vss vref top_p top_n clock en clr ptr6 vss vss ptr3 vss vss vss
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 decision decision_b subsar

xgate_bit6 bit6_out bit6       vdd vss sg13g2_buf_1
xgate_bit3 bit3_out bit3       vdd vss sg13g2_buf_1
xgate_q    q_out    decision   vdd vss sg13g2_inv_1
xgate_qb   qb_out   decision_b vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Looser tolerances than the project's halve the run time; the residues are
* stepped on top plates held by the bench, so their size is kept as set. The
* run starts from zero (uic), because the operating point fails at ss_cold,
* and the first case follows a whole clear.
.option reltol=1e-3 abstol=1e-10 chgtol=1e-13

.control
save v(xsubsar.decide_p) v(xsubsar.decide_n) v(bit6_out) v(bit3_out)
+ v(xsubsar.xdac.q_p6) v(xsubsar.xdac.q_n6) v(xsubsar.xdac.q_p3) v(xsubsar.xdac.q_n3)
+ v(xsubsar.xdac.bot_p6) v(xsubsar.xdac.bot_n6) v(xsubsar.xdac.bot_p3) v(xsubsar.xdac.bot_n3)
let stop = period * (cases + 1) + 0.1n
tran 10p $&stop 0 50p uic

* Each case is judged at the end of its fourth period: exactly one side of
* bits 6 and 3 is set, each side's bottom plate is at ground exactly when its
* latch is set, and the bit read at the boundary is the p side. Cases where
* neither dp nor dn rose before the default pulse are counted apart.
let mid = supply / 2
let plate = reference / 2
let errors = 0
let defaults = 0
let judged = 0
let case = 0
while case < cases
  let start = period * (case + 1)
  foreach bit 6 3
    if $bit = 6
      let offset = 2n
    else
      let offset = 4n
    end
    let judge = start + 7.9n
    let from = start + offset + 1n
    let until = start + offset + 2.1n
    let p = -1
    let n = -1
    let bottom_p = -1
    let bottom_n = -1
    let bit_out = -1
    let rise_p = -1
    let rise_n = -1
    meas tran p find v(xsubsar.xdac.q_p{$bit}) at=$&judge > /dev/null
    meas tran n find v(xsubsar.xdac.q_n{$bit}) at=$&judge > /dev/null
    meas tran bottom_p find v(xsubsar.xdac.bot_p{$bit}) at=$&judge > /dev/null
    meas tran bottom_n find v(xsubsar.xdac.bot_n{$bit}) at=$&judge > /dev/null
    meas tran bit_out find v(bit{$bit}_out) at=$&judge > /dev/null
    meas tran rise_p max v(xsubsar.decide_p) from=$&from to=$&until > /dev/null
    meas tran rise_n max v(xsubsar.decide_n) from=$&from to=$&until > /dev/null
    if p < -0.5 or n < -0.5 or bottom_p < -0.5 or bottom_n < -0.5 or bit_out < -0.5 or rise_p < -0.5 or rise_n < -0.5
      echo "error: case $&case bit $bit not measured"
      let errors = errors + 1
    else
      let set_p = p gt mid
      let set_n = n gt mid
      let moved_p = bottom_p lt plate
      let moved_n = bottom_n lt plate
      let read = bit_out gt mid
      if set_p = set_n or moved_p <> set_p or moved_n <> set_n or read <> set_p
        echo "case $&case bit $bit wrong: p $&set_p n $&set_n moved $&moved_p $&moved_n read $&read"
        let errors = errors + 1
      end
      if rise_p lt mid and rise_n lt mid
        echo "case $&case bit $bit: default decision, n side $&set_n"
        let defaults = defaults + 1
      end
      let judged = judged + 1
    end
  end
  let case = case + 1
end

echo "cases_judged = $&judged"
echo "default_decisions = $&defaults"
echo "bit_errors = $&errors"
.endc

.end
