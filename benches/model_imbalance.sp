* model_imbalance: decision threshold after one side's upper bits are switched
* ==============================================================================
* model_imbalance.sp  --  comparator threshold against switched imbalance
* ==============================================================================

* Included by benches/model.tcl after the corner's header and cells, with
* vcm, the held common mode of the follower run, and span, the estimate of
* bits 6 to 4 on the plates from its DAC step. Sub-SAR A converts bits 6 to 3
* on the follower's A plates, which hold, behind the channel's clock buffer
* and reference switch; sub-SAR B idles on the B plates. The plates are
* preset in each clear period to -span + trial_n (case n, bits 6 to 4 set on
* the n side) and to +span + trial_p (case p, set on the p side), and the
* residue that bit 3 decides is read at its falling edge.

.param trial_n  = 0
.param trial_p  = 0
.param vrefdc   = 0.47
.param tclk     = 2n
.param tcase    = 12n
.param tfirst   = 2n

* Logic delay after its launching edge, as the sub-SAR bench's stand-ins:
* 1.0 ns at ss, 0.5 ns at tt and 0.3 ns at ff, told apart by the supply.
.param tlogic = {vdd > 1.3 ? 0.3n : (vdd > 1.15 ? 0.5n : 1.0n)}

* ------------------------------------------------------------------------------
* Supplies, reference and clock, as in the channel
* ------------------------------------------------------------------------------

vsupply    vdd 0 {vdd}
vground    vss 0 0
vreference vref_source vss {vrefdc}
rreference vref_source vref 10
xref_switch_a vref vdd vref_a vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
+ as=6.8p ad=5.8p ps=49u pd=42u
xref_switch_b vref vdd vref_b vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
+ as=6.8p ad=5.8p ps=49u pd=42u
xref_decap_a vref_a vss cap_cmim w=60u l=60u m=2
xref_decap_b vref_b vss cap_cmim w=60u l=60u m=2

vclock   clock_pulse 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclock   clock_pulse clock_source 50
xclock   clock clock_source vdd vss sg13g2_buf_16

* ------------------------------------------------------------------------------
* Controls of A: a clear period, bits 6, 5, 4 and 3, and a period for bit 3's
* default pulse, launched on the falling edges a period ahead like the logic's
* ------------------------------------------------------------------------------

vclr  clr_source  0 pulse(0 {vdd} {tfirst-1n+tlogic} 50p 50p 1.95n {tcase})
vptr6 ptr6_source 0 pulse(0 {vdd} {tfirst+1n+tlogic} 50p 50p 1.95n {tcase})
vptr5 ptr5_source 0 pulse(0 {vdd} {tfirst+3n+tlogic} 50p 50p 1.95n {tcase})
vptr4 ptr4_source 0 pulse(0 {vdd} {tfirst+5n+tlogic} 50p 50p 1.95n {tcase})
vptr3 ptr3_source 0 pulse(0 {vdd} {tfirst+7n+tlogic} 50p 50p 1.95n {tcase})
ven   en_source   0 pwl(0 0 0.5n 0 0.55n {vdd})

xbuffer_en   en_a   en_source   vdd vss sg13g2_buf_1
xbuffer_clr  clr_a  clr_source  vdd vss sg13g2_buf_1
xbuffer_ptr6 ptr_a6 ptr6_source vdd vss sg13g2_buf_1
xbuffer_ptr5 ptr_a5 ptr5_source vdd vss sg13g2_buf_1
xbuffer_ptr4 ptr_a4 ptr4_source vdd vss sg13g2_buf_1
xbuffer_ptr3 ptr_a3 ptr3_source vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Preset of A's plates, closed in each clear period until the edge that
* starts the conversion
* ------------------------------------------------------------------------------

vhold  hold 0 pulse(0 1 {tfirst+0.1n} 10p 10p 1.88n {tcase})
bpreset_p preset_p 0 v = {vcm} + (time < {tfirst + tcase} ? {trial_n - span} : {trial_p + span}) / 2
bpreset_n preset_n 0 v = {vcm} - (time < {tfirst + tcase} ? {trial_n - span} : {trial_p + span}) / 2
spreset_p preset_p topa_p hold 0 preset
spreset_n preset_n topa_n hold 0 preset
.model preset sw vt=0.5 vh=0.1 ron=100 roff=1e12

* ------------------------------------------------------------------------------
* Follower, holding, and both sub-SARs
* ------------------------------------------------------------------------------

* No track and no reset, A selected: both plate pairs float on the follower's
* switches and plate devices, as in a conversion
vinput_p input_p 0 0.8
vinput_n input_n 0 0.8
venable_r en_r  0 0
venable_s en_s  0 0
vselect_a sel_a 0 {vdd}
vselect_b sel_b 0 0
.option rshunt=1e10

xfollower vdd vss input_p input_n clock en_r en_s sel_a sel_b
+ topa_p topa_n topb_p topb_n follower

xdac_a vdd vss vref_a topa_p topa_n dp_a dn_a clr_a
+ ptr_a6 ptr_a5 ptr_a4 ptr_a3 vss vss vss
+ bita6 bita5 bita4 bita3 bita2 bita1 bita0 clock cdac
xcomparator_a vdd vss clock en_a topa_p topa_n dp_a dn_a q_a qb_a comparator

* B stays cleared and disabled
xdac_b vdd vss vref_b topb_p topb_n dp_b dn_b vdd
+ vss vss vss vss vss vss vss
+ bitb6 bitb5 bitb4 bitb3 bitb2 bitb1 bitb0 clock cdac
xcomparator_b vdd vss clock vss topb_p topb_n dp_b dn_b q_b qb_b comparator

* ------------------------------------------------------------------------------
* Bisection of trial_n and trial_p
* ------------------------------------------------------------------------------

.csparam supply = {vdd}
.csparam first  = {tfirst}
.csparam period = {tcase}
.csparam lsb    = {span / 56}

* The looser tolerances of the sub-SAR bench; the run starts from zero (uic)
* and the first clear period brings every latch to a known state.
.option reltol=1e-3 abstol=1e-10 chgtol=1e-13

.control
save v(topa_p) v(topa_n) v(xdac_a.q_p3) v(xdac_a.q_n3) v(xdac_a.q_p6) v(xdac_a.q_n6)
set failed = 0
set low_n = -32m
set high_n = 32m
set low_p = -32m
set high_p = 32m
let mid = supply / 2
let stop = first + 2 * period + 0.1n

* Residues decided 0 and 1 nearest the threshold, for each case
let zero_n = -1
let one_n = 1
let zero_p = -1
let one_p = 1

repeat 8
  let middle_n = ($low_n + $high_n) / 2
  let middle_p = ($low_p + $high_p) / 2
  set trial_n = "$&middle_n"
  set trial_p = "$&middle_p"
  alterparam trial_n = $trial_n
  alterparam trial_p = $trial_p
  reset
  tran 10p $&stop 0 50p uic
  foreach side 0 1
    if $side = 0
      let start = first
    else
      let start = first + period
    end
    let edge = start + 9n
    let judge = start + 11.9n
    meas tran plate_p find v(topa_p) at=$&edge > /dev/null
    meas tran plate_n find v(topa_n) at=$&edge > /dev/null
    meas tran set_p find v(xdac_a.q_p3) at=$&judge > /dev/null
    meas tran set_n find v(xdac_a.q_n3) at=$&judge > /dev/null
    meas tran upper_p find v(xdac_a.q_p6) at=$&judge > /dev/null
    meas tran upper_n find v(xdac_a.q_n6) at=$&judge > /dev/null
    let residue = plate_p - plate_n
    let one = set_p gt mid
    * Bit 6 must have gone to the case's own side, n in case 0 and p in case 1
    if $side = 0
      let wrong = upper_p gt mid or upper_n lt mid
    else
      let wrong = upper_n gt mid or upper_p lt mid
    end
    if wrong
      echo "error: case $side at trials $trial_n, $trial_p did not set bit 6 on its own side"
      set failed = 1
    end
    if $side = 0
      if one
        set high_n = $trial_n
        let one_n = residue
      else
        set low_n = $trial_n
        let zero_n = residue
      end
    else
      if one
        set high_p = $trial_p
        let one_p = residue
      else
        set low_p = $trial_p
        let zero_p = residue
      end
    end
  end
  if $failed = 1
    break
  end
end

* Each case must hold a decision of each sign, or the threshold lies outside
* its bracket
if $failed = 0
  if zero_n = -1 or one_n = 1 or zero_p = -1 or one_p = 1
    echo "error: a case's threshold lies outside its bracket"
    set failed = 1
  end
end

* The threshold moves by imbalance times the weight switched on one side less
* the other's, 56 of 64 here
if $failed = 0
  let threshold_n_mv = (zero_n + one_n) / 2 * 1e3
  let threshold_p_mv = (zero_p + one_p) / 2 * 1e3
  let imbalance_mv = (threshold_n_mv - threshold_p_mv) / (2 * 56 / 64)
  * A lean of an LSB or more would misplace the channel's codes by more than
  * one, which its records do not show, so such a run does not stand for the
  * conversion
  if abs(threshold_n_mv - threshold_p_mv) / 2 >= lsb * 1e3
    echo "error: the thresholds $&threshold_n_mv mV and $&threshold_p_mv mV lie an LSB or more apart from their mean"
    set failed = 1
  end
end
if $failed = 0
  echo "threshold_n_mv = $&threshold_n_mv"
  echo "threshold_p_mv = $&threshold_p_mv"
  echo "comparator_imbalance_mv = $&imbalance_mv"
else
  echo "error: imbalance figures withheld"
end
.endc
