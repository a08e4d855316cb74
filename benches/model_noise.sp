* model_noise: input-referred noise of comparators A and B from .noise
* ==============================================================================
* model_noise.sp  --  comparator noise estimate of the channel model
* ==============================================================================

* Included by benches/model.tcl after the corner's header and cells, with
* noise_band set from the comparator's decision time. ngspice has no periodic
* noise analysis, so each comparator is held in its evaluation phase and its
* input-referred density is integrated over the noise bandwidth of an
* integrator that runs for the decision time, 1 / (2 t). The figures are
* estimates from .noise.

.param vcm = 0.3

vsupply  vdd 0 {vdd}
vclock   clk 0 0
venable  en  0 {vdd}

* One source carries each comparator's whole differential input, so the
* density is referred to the differential input.
vinput_ap inp_a 0 {vcm} ac 1
vinput_an inn_a 0 {vcm}
vinput_bp inp_b 0 {vcm} ac 1
vinput_bn inn_b 0 {vcm}

xcomparator_a vdd 0 clk en inp_a inn_a dp_a dn_a q_a qb_a comparator
xcomparator_b vdd 0 clk en inp_b inn_b dp_b dn_b q_b qb_b comparator

xq_load_a  q_load_a  q_a  vdd 0 sg13g2_inv_1
xqb_load_a qb_load_a qb_a vdd 0 sg13g2_inv_1
xq_load_b  q_load_b  q_b  vdd 0 sg13g2_inv_1
xqb_load_b qb_load_b qb_b vdd 0 sg13g2_inv_1
xload_dp_a dp_a 0 cap_cmim w=5.8u l=5.8u m=1
xload_dn_a dn_a 0 cap_cmim w=5.8u l=5.8u m=1
xload_dp_b dp_b 0 cap_cmim w=5.8u l=5.8u m=1
xload_dn_b dn_b 0 cap_cmim w=5.8u l=5.8u m=1

* Held in evaluation at DC, the latch pulls the input pair's drains to the
* tail and leaves the pair in triode, which read 9 mV rms at tt. A 1 kohm
* load on each drain holds the pair in saturation, as early in an
* evaluation when its drains start from ground, so the density is that of
* the input pair.
rdrain_ap xcomparator_a.xp 0 1k
rdrain_an xcomparator_a.xn 0 1k
rdrain_bp xcomparator_b.xp 0 1k
rdrain_bn xcomparator_b.xn 0 1k

* The enable latches are closed while clk is low and can settle either way
* in the operating point, which left the tail off at ss_cold. Each is held
* enabled through 100 ohm.
venable_hold enable_hold 0 {vdd}
rhold_a xcomparator_a.en_l enable_hold 100
rhold_b xcomparator_b.en_l enable_hold 100

.csparam band   = {noise_band}
.csparam supply = {vdd}

.control
op
let drain_v = v(xcomparator_a.xp)
let tail_v = v(xcomparator_a.tail)
print drain_v tail_v
if tail_v < supply - 0.3
  echo "error: the tail of comparator A is off in the operating point"
end
noise v(xcomparator_a.xp, xcomparator_a.xn) vinput_ap dec 20 1meg $&band
setplot noise2
let noise_a_uv = inoise_total * 1e6
echo "noise_a_uv = $&noise_a_uv"
setplot op1
noise v(xcomparator_b.xp, xcomparator_b.xn) vinput_bp dec 20 1meg $&band
setplot noise4
let noise_b_uv = inoise_total * 1e6
echo "noise_b_uv = $&noise_b_uv"
.endc
