* channel bench: whole channel on transistors with co-simulated logic
* ==============================================================================
* channel.sp  --  whole-channel conversion of a coherent tone
* ==============================================================================

.include ../spice/channel.sp

.param fin     = 58.59375meg
.param vcm     = 0.8
.param vpeak   = 0.2
.param vrefdc  = 0.47
.param tclk    = 2n
.param tstart  = 1n
.param trelease = 4.5n

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vsupply   vdd 0 {vdd}
vground   vss 0 0
vreference vref_source 0 {vrefdc}
rreference vref_source vref 10

* ------------------------------------------------------------------------------
* Input tone and clock
* ------------------------------------------------------------------------------

vinput_p  source_p 0 sin({vcm} {vpeak} {fin} 0 0 0)
vinput_n  source_n 0 sin({vcm} {-vpeak} {fin} 0 0 0)
rinput_p  source_p vinp 50
rinput_n  source_n vinn 50

vclock    clock_source 0 pulse(0 {vdd} {tstart} 50p 50p {tclk/2-50p} {tclk})
rclock    clock_source clk 50
vreset    reset_source 0 pwl(0 0 {trelease} 0 {trelease+50p} {vdd})

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

xchannel vdd vss vinp vinn vref clk
+ en_r en_s sel_a sel_b clr_a clr_b en_a en_b
+ ptr_a6 ptr_a5 ptr_a4 ptr_a3 ptr_a2 ptr_a1 ptr_a0
+ ptr_b6 ptr_b5 ptr_b4 ptr_b3 ptr_b2 ptr_b1 ptr_b0
+ bits_a6 bits_a5 bits_a4 bits_a3 bits_a2 bits_a1
+ bits_b6 bits_b5 bits_b4 bits_b3 bits_b2 bits_b1 held_a held_b
+ dout_in6 dout_in5 dout_in4 dout_in3 dout_in2 dout_in1 dout_in0 dvalid_in
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid channel

* The reference decoupling starts charged, as it is long before any conversion
.ic v(xchannel.vref_a)={vrefdc} v(xchannel.vref_b)={vrefdc}

cdout6  dout6  0 20f
cdout5  dout5  0 20f
cdout4  dout4  0 20f
cdout3  dout3  0 20f
cdout2  dout2  0 20f
cdout1  dout1  0 20f
cdout0  dout0  0 20f
cdvalid dvalid 0 20f

* ------------------------------------------------------------------------------
* Logic, co-simulated
* ------------------------------------------------------------------------------

* Every bridge and d_cosim delay is set here, because XSPICE defaults to 1 ns.
* The logic's delay is the routed logic's longest clock-pin-to-port delay of
* a control port (sel_b at every corner, make flow-delays), from the flow's
* STA with parasitics and the 5% derate: slow Liberty at the ss corners,
* typical at tt and fast at ff_hot, keyed on the supply, which differs for
* each process here.
.param logic_delay = {vdd < 1.14 ? 0.800n : (vdd < 1.26 ? 0.509n : 0.342n)}

alogic_in [clk reset_source
+ bits_a6 bits_a5 bits_a4 bits_a3 bits_a2 bits_a1
+ bits_b6 bits_b5 bits_b4 bits_b3 bits_b2 bits_b1 held_a held_b]
+ [d_clk d_rst_n
+ d_bits_a6 d_bits_a5 d_bits_a4 d_bits_a3 d_bits_a2 d_bits_a1
+ d_bits_b6 d_bits_b5 d_bits_b4 d_bits_b3 d_bits_b2 d_bits_b1 d_held_a d_held_b] to_logic

alogic [d_clk d_rst_n
+ d_bits_a6 d_bits_a5 d_bits_a4 d_bits_a3 d_bits_a2 d_bits_a1
+ d_bits_b6 d_bits_b5 d_bits_b4 d_bits_b3 d_bits_b2 d_bits_b1 d_held_a d_held_b]
+ [d_en_r d_en_s d_sel_a d_sel_b d_clr_a d_clr_b d_en_a d_en_b
+ d_ptr_a6 d_ptr_a5 d_ptr_a4 d_ptr_a3 d_ptr_a2 d_ptr_a1 d_ptr_a0
+ d_ptr_b6 d_ptr_b5 d_ptr_b4 d_ptr_b3 d_ptr_b2 d_ptr_b1 d_ptr_b0
+ d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid] sar_logic

alogic_out [d_en_r d_en_s d_sel_a d_sel_b d_clr_a d_clr_b d_en_a d_en_b
+ d_ptr_a6 d_ptr_a5 d_ptr_a4 d_ptr_a3 d_ptr_a2 d_ptr_a1 d_ptr_a0
+ d_ptr_b6 d_ptr_b5 d_ptr_b4 d_ptr_b3 d_ptr_b2 d_ptr_b1 d_ptr_b0
+ d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid]
+ [en_r en_s sel_a sel_b clr_a clr_b en_a en_b
+ ptr_a6 ptr_a5 ptr_a4 ptr_a3 ptr_a2 ptr_a1 ptr_a0
+ ptr_b6 ptr_b5 ptr_b4 ptr_b3 ptr_b2 ptr_b1 ptr_b0
+ dout_in6 dout_in5 dout_in4 dout_in3 dout_in2 dout_in1 dout_in0 dvalid_in] from_logic

.model to_logic   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sar_logic  d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay={logic_delay}
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The first strobe carries B's conversion of the sample at 15 ns, which is
* discarded, so 33 strobes give the 32-sample record.
.csparam supply    = {vdd}
.csparam reference = {vrefdc}
.csparam period    = {tclk}

* Looser tolerances than the other benches halve the run time. They still
* resolve a tenth of an LSB on the top plates.
.option reltol=1e-3 abstol=1e-10 chgtol=1e-13

.control
save v(xchannel.vref_a) v(xchannel.vref_b) v(vref) i(vsupply) i(vreference)

* XSPICE lowers trtol to 1 for the whole circuit when A devices are present,
* which slows the run. At the default of 7 the comparators' regeneration at
* ff_hot was integrated in steps coarse enough to flip decisions on residues
* of up to 27 mV, so trtol is set to 3. The operating point is skipped (uic)
* because it fails into gmin stepping for over a minute, and the logic's
* reset and the first discarded conversions bring every latch to a known
* state.
set xtrtol=3
tran 100p 290n 0 50p uic

meas tran supply_current avg i(vsupply) from=37n to=285n
meas tran reference_current avg i(vreference) from=37n to=285n
let power_analog_mw = -1000 * (supply_current * supply + reference_current * reference)
print power_analog_mw
echo "$&power_analog_mw" > power.txt

* Reference error at every falling clock edge, 100 ps after it
echo "* time period error_a error_b" > vref.txt
let edge = 0
while edge < 140
  let edge_time = 2n + period * edge + 100p
  meas tran reference_a find v(xchannel.vref_a) at=$&edge_time
  meas tran reference_b find v(xchannel.vref_b) at=$&edge_time
  let error_a = reference_a - reference
  let error_b = reference_b - reference
  let count = floor((edge_time - 5n) / period) % 8
  echo "$&edge_time $&count $&error_a $&error_b" >> vref.txt
  let edge = edge + 1
end

eprvcd d_clk d_rst_n d_bits_a6 d_bits_a5 d_bits_a4 d_bits_a3 d_bits_a2 d_bits_a1 d_bits_b6 d_bits_b5 d_bits_b4 d_bits_b3 d_bits_b2 d_bits_b1 d_held_a d_held_b d_en_r d_en_s d_sel_a d_sel_b d_clr_a d_clr_b d_en_a d_en_b d_ptr_a6 d_ptr_a5 d_ptr_a4 d_ptr_a3 d_ptr_a2 d_ptr_a1 d_ptr_a0 d_ptr_b6 d_ptr_b5 d_ptr_b4 d_ptr_b3 d_ptr_b2 d_ptr_b1 d_ptr_b0 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid > logic.vcd
.endc

.end
