.. ==============================================================================
.. datasheet.rst  --  biela-track channel datasheet
.. ==============================================================================

==========================================================
biela-track: 7-bit 125 MS/s dynamic-follower SAR channel
==========================================================

1. Design
=========

biela-track is one channel of a time-interleaved SAR ADC on IHP SG13G2. It
converts a 0.8 Vpp differential input around 0.8 V into 7-bit codes at
125 MS/s from a 500 MHz bit clock and a supply of 1.08 to 1.32 V, and eight
channels are meant to be tiled into a 1 GS/s converter. Only sg13_lv MOS
devices and cap_cmim capacitors are used in the analog core.

A dynamic NMOS source follower buffers the input. In a reset phase its input
and output are tied to ground, which empties the load and cuts off the
current sink, so the load is charged afterwards by the sourcing device alone
and the follower's bias does not have to meet I = C·V/t (Toshiba Review,
"Time-Interleaved SAR ADC Achieving Balance between High-Speed Sampling and
Low Power Consumption", section 2.2, in translation). The follower serves two
sub-SARs, A and B, in turn. Each sub-SAR has a top-plate-sampled,
monotonic-switching CDAC and a PMOS-input StrongARM comparator, and the bit
decision loop is closed inside the analog macro: the comparator's decision
sets a latch in the CDAC driver of the pointed bit, and that latch switches
the capacitor. The sequencing logic is synthesisable SystemVerilog in the
kit's standard cells.

The block diagram below shows the channel and its boundary to the logic.

::

  vinp,vinn --50R-- +------------------------+ top_a +----------+ +------------+
  (CM 0.8 V)        | follower               |------>| cdac A   |<-| comparator |<- clk, en_a
                    | input switches, hold,  |       | latches  |->| A          |
                    | NMOS followers, sinks, |       +----^-----+ +------------+
                    | reset, phase gates,    | top_b +----+-----+ +------------+
                    | top-plate switches     |------>| cdac B   |<-| comparator |<- clk, en_b
                    +-----------^------------+       | latches  |->| B          |
                                | en_r en_s sel_a/b  +----^-----+ +------------+
                                |                         | ptr, clr, bits, held
                    +-----------+-------------------------+--------------------+
  clk 500 MHz ----->| sar_logic (SystemVerilog, sg13g2_stdcell)                |--> dout[6:0], dvalid
  rst_n ----------->|                                                          |
                    +----------------------------------------------------------+
  vref (10 ohm) --> vref_a, vref_b, each decoupled by cap_cmim behind a triode MOS

The cells and their sizes are listed in the next table.

=============  ============================  ==============================================
Cell           View                          Contents
=============  ============================  ==============================================
follower       xschem, drawn in Magic        bootstrapped input switches, 97 fF hold nodes,
               (26,136 um2)                  NMOS followers 30/0.3 um, sinks, reset
                                             switches, bootstrapped top-plate switches with
                                             feedthrough dummies, top-plate reset stacks,
                                             phase gates, control latches
cdac           xschem with wire loads        32, 16, 8, 4, 2, 1 and a dummy unit per side,
                                             unit 1.6 x 1.6 um cap_cmim, NMOS bottom-plate
                                             switches, set-only bit latches with a default
                                             decision, pointer and clear latches
comparator     xschem with wire loads        enable latch and clock gate, PMOS-input
               (drawn, 2,585 um2, not used)  StrongARM, decision gates, NOR SR latch
subsar         SPICE                         one cdac and one comparator
channel        SPICE                         follower, two sub-SARs, reference decoupling,
                                             kit buffers at the logic boundary
sar_logic      SystemVerilog                 period counter, control launches, pointers,
                                             decision read, output register
=============  ============================  ==============================================

2. Ports
========

The channel's ports are listed below.

=============  =========  ==========================================================
Port           Direction  Description
=============  =========  ==========================================================
vinp, vinn     in         analog input, 0.8 V common mode, 0.8 Vpp differential
                          full scale, driven through 50 ohm
vref           in         DAC reference, 0.47 V through 10 ohm
clk            in         500 MHz bit clock, 50% duty cycle
rst_n          in         reset of the logic, active low
dout[6:0]      out        output code, offset binary
dvalid         out        strobe of dout, one period high every 8 ns
vdd, vss       supply     1.08 to 1.32 V
=============  =========  ==========================================================

3. Operation and timing
=======================

Each sub-SAR cycle is eight bit-clock periods (16 ns), and B runs four
periods behind A, so one sample is taken every 8 ns. Within a period the
clock is high first. The sequence of one sub-SAR is given in the table below,
with times from the rising edge that starts its period 0.

==========  ============  =====================================================
Time (ns)   Phase         Action
==========  ============  =====================================================
0 to 1      reset         Hold node and follower output are tied to ground,
                          and the sub-SAR's top plates through a reset stack
                          of their own that clk releases. The bit latches
                          clear and every bottom plate returns to vref.
1 to 2      track         The input switch charges the hold node. The follower
                          charges the empty DAC with its sourcing device alone,
                          and its sink turns on.
2           sample        The input switch opens. This edge is the sampling
                          instant.
2 to 3      hold          The follower settles to the held value. A delayed
                          copy of the track phase opens the top-plate switch
                          and turns the sink off.
3 to 16     bits 6 to 0   The comparator evaluates while clk is low. Its
                          decision sets the latch of the pointed bit, which
                          switches that capacitor from vref to ground on the
                          higher side. A comparison still undecided when clk
                          rises stores the n side through a short pulse.
15 and 18   read          Bits 6 to 1 are read from the bit latches at the
                          falling edge at 15 ns, and the last decision from the
                          comparator's latch at the rising edge at 18 ns.
==========  ============  =====================================================

Every control from the logic passes a latch of about 8 MOS inside the leaf
cell that uses it, clocked from the macro's own clk. A control that acts
while clk is low passes a latch that is transparent while clk is high, and
the reverse. The logic launches each control a whole period before the edge
that closes its latch, so no path from the logic into the macro is shorter
than one period. The setup and hold of these latches, measured by ``make
interface`` at ss_cold and ff_hot (schematic), are the output delays of the
logic's SDC.

The codes leave alternately from A and B, one every 8 ns, in offset binary.
After reset, dvalid stays low until the first whole conversion, so the first
strobe comes at the 14th rising clk edge after rst_n rises and carries B's
conversion of the sample taken at the 6th. The output timing is given in the
table below.

=====================================  ==========================================
Parameter                              Value
=====================================  ==========================================
dvalid high                            one clk period (2 ns) in every 8 ns,
                                       launched at a rising clk edge
latency, sampling edge to dvalid       16 ns (8 periods)
dout[0]                                changes at the edge that raises dvalid
dout[6:1]                              change 3 ns after dvalid falls
capture                                at the falling clk edge while dvalid is
                                       high, or when dvalid falls
rst_n                                  asynchronous, released away from both
                                       clk edges, because the logic uses both
=====================================  ==========================================

4. Results
==========

The rows of the specification are listed below with their limits and the
figures of ``.ci/run`` on a clean clone (2026-12-22, commit 8126b6e), which
runs ``signoff run signoff/channel.toml``. "Extracted" means the drawn follower extracted, with
the comparator and the cdac on their schematics with estimated wire loads,
because the drawn comparator decides too late at the slow corners
(section 7). The specification's extracted rows therefore stay open. Rows
that are not met stand in signoff/pending with their best figures.

.. list-table::
   :header-rows: 1
   :widths: 16 14 9 9 9 9 18 16

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source and bench
     - Status
   * - enob_typical
     - >= 5.5 bit at tt
     - 6.62
     -
     -
     -
     - extracted, channel
     - met
   * - enob_corners
     - >= 5.0 bit
     - 6.62
     - 6.16
     - 6.42
     - 5.41
     - extracted, channel
     - met with the comparator's schematic; ff_hot loses 1.2 bit to codes
       at the ends of the DAC's range; with the drawn comparator extracted,
       before the plate reset, missed at ss_cold and ss_hot (3.83 and
       4.84 bit, channel bench with the comparator's layout key)
   * - enob_stretch
     - >= 5.8 bit at tt, stretch
     - 6.62
     -
     -
     -
     - extracted, channel
     - met
   * - channel_power
     - <= 2.5 mW at tt
     - 3.65 (2.23 analog, 1.42 logic)
     -
     -
     -
     - extracted, channel, with the routed logic's report_power
     - missed
   * - follower_thd
     - <= -45 dBc
     - -59.2
     - -50.6
     - -50.6
     - -58.9
     - extracted, follower
     - met with the top plates grounded in reset; the follower bench's
       figures hold for idle DACs, and the held output in the whole
       channel was not judged again
   * - comparator_delay
     - <= 0.9 ns at 3 mV
     - 0.426
     - 0.805
     - 0.722
     - 0.285
     - schematic with wire loads, comparator
     - withheld at ss_cold, where the 0.5 mV case decides too late for its
       bit latch
   * - comparator_offset
     - sigma <= 4.0 mV, 50 samples at tt
     - 3.16 mV
     -
     -
     -
     - schematic with wire loads, offset
     - met on the schematic at 0.3 V common mode; the drawn comparator,
       extracted, fails it at 0.2 V and below, where bits 5 to 0 are decided
   * - model_sndr
     - >= 34 dB, 3 samples
     - 37.8 to 40.6 dB
     - withheld
     - 34.2 to 37.2
     - withheld at samples 1 and 2, 38.9 at sample 3
     - model, parameters from the extracted follower and the schematic
       comparator and cdac (.ci/run on 9d24762)
     - met at tt; the imbalance run refuses its figure at ss_cold and
       ff_hot samples 1 and 2, and its lean at ss_hot and ff_hot sample 3
       has the sign opposite to tt's
   * - model_agreement
     - within 0.5 bit at tt
     - 0.290 bit (0.314 with the model's noise)
     -
     -
     -
     - model against extracted, agreement (.ci/run on 9d24762)
     - met with the comparator's lean in the model
   * - logic_code_errors
     - 0
     - 0 of 4096
     -
     -
     -
     - RTL with the model, logic
     - met
   * - logic_reset_unknowns
     - 0
     - 0
     -
     -
     -
     - RTL and synthesised netlist in Icarus, reset
     - met
   * - logic_setup_slack
     - >= 0 ns, slow and fast Liberty
     - 0.230 (slow), 0.468 (fast)
     -
     -
     -
     - routed logic, flow
     - met
   * - logic_hold_slack
     - >= 0 ns, slow and fast Liberty
     - 0.230 (slow), 0.073 (fast)
     -
     -
     -
     - routed logic, flow
     - met
   * - logic_route_violations
     - 0
     - 0
     -
     -
     -
     - routed logic, flow
     - met

The rows of the project's own configuration, from the design reviews, are
listed next.

.. list-table::
   :header-rows: 1
   :widths: 16 14 9 9 9 9 18 16

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source and bench
     - Status
   * - top_plate_open
     - <= 0.9 ns
     - 0.502
     - 0.822
     - 0.888
     - 0.344
     - extracted, phases
     - met
   * - top_plate_reset
     - <= 1.5 mV
     - 0.078
     - 0.540
     - 0.687
     - 0.059
     - extracted, phases, difference of the two plates at the end of reset
     - met
   * - sink_headroom
     - >= 0.95
     - 0.898
     - 0.863
     - 0.893
     - 0.844
     - extracted, follower
     - missed
   * - reference_error
     - <= 1.5 mV
     - 2.49
     - 3.29
     - 6.01
     - 2.29
     - extracted, channel
     - missed
   * - subsar_bit_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, subsar
     - met

The drawn cells have configurations of their own, each with the four
corners and one row on the block alone. The follower's configuration ends
SIGNOFF PASS with no DRC error and an LVS match. The comparator is drawn
and DRC-clean, but it decides no 3 mV input within the low phase at ss_cold
and ss_hot extracted, and its LVS is refused while its schematic keeps the
estimated wire loads, so its configuration ends SIGNOFF OPEN.

The real-number model (model/channel_model.sv) stands for the analog macro
and is driven by sar_logic through the macro's own ports, in Icarus. Each
control acts on the value it holds at the clk edge where its latch in the
macro closes. A sample is taken at the rising edge that ends a track phase,
and the held difference is (1 - m) f + m h, where f is a first-order
follower charging empty plates (gain, offset, time constant and top-plate
opening delay) with kT/C noise added, h is the same sub-SAR's previous held
sample and m the share of it left after reset. Each falling edge with the
sub-SAR enabled compares the residue, the held value less vref k 2^(i-1)/64
for every switched bit i, with that comparator's offset and a seeded noise,
and sets the pointed bit on one side. The comparator's threshold leans
towards the side already switched, by comparator_imbalance times the weight
switched on the n side less the p side, over 64. A residue under the
comparator's resolution stores the n side, as the default pulse does. The model bench
takes every parameter from short block runs at the corner and mismatch
sample (benches/model.tcl): both comparators' offsets by trim search, their
decision times, the follower's gain, offset, settling and memory into both
cdacs, the lean from bit 3's threshold after bits 6 to 4 went to either
side on the drawn follower's plates, and the comparator's input-referred
noise, which is an estimate from
.noise, because ngspice has no periodic noise analysis. The parameters of
the model runs above are listed below for mismatch sample 1 of each
corner (``.ci/run``, model bench).

======================================  ========  ========  ========  ========
Parameter (sample 1)                    tt        ss_cold   ss_hot    ff_hot
======================================  ========  ========  ========  ========
DAC attenuation k                       0.716     0.721     0.718     0.703
follower gain, A / B                    0.829 /   0.656 /   0.757 /   0.825 /
                                        0.830     0.625     0.756     0.825
follower offset, A / B (mV)             -5.3 /    -0.7 /    0.0 /     -10.2 /
                                        -4.1      -3.7      -0.2      -8.6
follower, 1/2 to 9/10 of held (ps)      126       85        179       103
top-plate opening after sample (ns)     0.51      0.83      0.92      0.35
share of previous sample, A / B         0.000 /   0.122 /   0.051 /   0.000 /
                                        0.000     0.000     0.000     0.000
kT/C on the held difference (uV rms)    300       237       310       327
comparator offset, A / B (mV)           0.23 /    0.70 /    0.23 /    0.70 /
                                        3.52      1.17      2.11      6.33
comparator noise (uV rms, .noise)       187       151       193       306
comparator resolution (uV)              < 0.01    1763      905       < 0.01
======================================  ========  ========  ========  ========

The lean was added after the run of that table. The model bench at tt reads
2.33 to 2.39 mV over the three samples (``signoff sim signoff/channel.toml
model --corner tt``, run build/signoff/mod2, and the same in ``.ci/run`` on
9d24762). In that CI run it refuses its figure at ss_cold and at ff_hot
samples 1 and 2, and reads -2.20, -1.95 and -2.13 mV at ss_hot and
-5.47 mV at ff_hot sample 3, the sign opposite to tt's (design notes,
note 30).

The model bench's follower run still finds a share of the previous sample on
A at the slow corners, and A and B gains 5 % apart at ss_cold, where the
channel's own records show A and B within 0.1 % of each other (design
notes, note 29).
The cause in that run was not found, and model_sndr stays missed there.

5. Main curves
==============

The curves below are drawn by ``make curves`` (scripts/plots.py) from the
runs named under each, and the layout pictures by ``make pictures``.

The output spectrum of the channel on transistors at tt is shown first, from
the 32-point record of the channel bench (``.ci/run`` on 7b83eb7, before the
top plates were grounded in reset, drawn follower extracted, comparator and
cdac on their schematics), not drawn again since. The tone lies in bin
15 at 58.59 MHz.

.. image:: images/spectrum_tt.png
   :width: 480

The model's SNDR against input frequency at every corner follows, with the
parameters of mismatch sample 1 of each corner (``make model-sweep``, 1024
points), drawn before the top plates were grounded in reset (design notes,
note 29) and not drawn again since. At ss_cold and ss_hot each held sample
then kept a share of its sub-SAR's previous one, so the SNDR falls towards
fs/4, where successive samples of one sub-SAR differ most.

.. image:: images/model_sndr.png
   :width: 480

The comparator's delay from the falling clock edge against its differential
input is shown next, at 0.2 V of common mode (``signoff sim
signoff/channel.toml comparator_sweep --corner C``, schematic with wire
loads). The dashed line is the 0.9 ns of the specification.

.. image:: images/comparator_delay.png
   :width: 480

The two drawn cells are shown last, the follower (26,136 um2) on the left and
the comparator (2,585 um2) on the right. The channel simulates the extracted
follower, and the comparator's schematic with its wire loads.

.. image:: images/follower.png
   :width: 320

.. image:: images/comparator.png
   :width: 320

6. Comparison with published designs
====================================

The channel is compared below with published converters on the figure of
merit P / (2^ENOB x fs). The channel's figures are those of section 4 at tt
(``.ci/run``, extracted follower), and the published ones are taken as
printed by their authors. One channel of the 65 nm dynamic-follower design spends 4.5 mW at
187.5 MS/s, which gives about 305 fJ/step at its 6.3 bit.

==============================================  =======  =========  =====  =====  =========
Design                                          Process  Rate       Power  ENOB   FoM
                                                                    (mW)   (bit)  (fJ/step)
==============================================  =======  =========  =====  =====  =========
this channel, tt, transistors                   130 nm   125 MS/s   3.65   6.62   297
dynamic-follower TI-SAR, 8 ch. (Akita)          65 nm    1.5 GS/s   36     6.3    300
reconfigurable TI-ADC (Cheng)                   90 nm    1.1 GS/s   46     6.52   460
TI-ADC (Louwsma)                                130 nm   1.35 GS/s  175    7.7    600
asynchronous SAR (Chen and Brodersen)           130 nm   600 MS/s   5.3    5.3    220
==============================================  =======  =========  =====  =====  =========

The published figures are those of I. Akita et al. (A-SSCC 2011, and the
Toshiba Review article cited in section 1), C. H. Cheng et al. (VLSI
Symposium 2007), S. M. Louwsma et al. (VLSI Symposium 2007) and S.-W. M. Chen
and R. W. Brodersen (ISSCC 2006).

The logic is 1.42 mW, or 39 %, of the channel's power, because every register
clocks at the 500 MHz bit rate. The asynchronous SAR reaches its 5.3 bit at
300 MS/s, and its figure of merit is given as printed.

7. Speed limits of the sg13_lv devices
======================================

The channel's rate is set by how fast the sg13_lv devices regenerate, switch
and settle at ss_cold (1.08 V, -20 C), where the thresholds are near 0.45 V
and the overdrive left by a 1.08 V supply is smallest. One bit has a 2 ns
period. The comparator must decide within the 1 ns low phase, and the cdac
must settle before the next evaluation starts 1 ns later. The figures below
are simulated on the schematic of the comparator and the cdac with their
estimated wire loads.

The comparator's delay against its input is shown in section 5. Its
regeneration time constant is taken from the decade between 1 mV and 10 mV,
where the delay falls by tau ln(10) per decade (``signoff sim
signoff/channel.toml comparator_sweep --corner C``, 0.2 V common mode).

==========================================  ======  =======  ======  ======
Figure                                      tt      ss_cold  ss_hot  ff_hot
==========================================  ======  =======  ======  ======
regeneration time constant (ps)             31.6    76.0     60.8    19.2
delay at 100 mV (ns)                        0.300   0.503    0.484   0.209
delay at 3 mV (ns)                          0.407   0.740    0.674   0.277
delay at 0.1 mV (ns)                        0.515   0.999    0.877   0.344
bit loop to 1.5 mV (ns)                     1.64    1.72     1.76    1.61
==========================================  ======  =======  ======  ======

At ss_cold half of the low phase passes before the input matters at all,
because even 100 mV takes 0.50 ns to decide. With 76 ps of time constant the rest of
the low phase resolves about 0.1 mV, and the comparator bench's 0.5 mV case
at the corner's own common mode decides 0.93 ns after the edge. A residue
smaller than that is stored as a default decision, which costs at most one
LSB. A bit period of 1.5 ns (about 167 MS/s) would leave a low phase of
0.75 ns, in which the comparator resolves only about 3 mV at ss_cold, half
an LSB on the top plates.

The bit loop (``signoff sim signoff/channel.toml loop --corner C``, 3 mV and
30 mV residues of both signs) runs from the falling clock edge through the
decision, the bit latch and the bottom-plate switch until the top-plate
difference is within 1.5 mV of its final value. It takes 1.72 ns of the 2 ns
bit period at ss_cold and 1.76 ns at ss_hot. The NMOS switches that return
the bottom plates to vref have only about 0.6 V of gate drive at ss_cold,
about 0.56 kohm, which puts a pole near 0.15 ns on each switched capacitor.

The follower has the 1 ns hold phase to settle before its top-plate switch
opens. The model bench's follower run measures the time its output takes from
1/2 to 9/10 of the held value in track: 126 ps at tt, 85 ps at ss_cold,
179 ps at ss_hot and 103 ps at ff_hot, and the top-plate switch opens 0.51,
0.83, 0.92 and 0.35 ns after the sampling edge (mismatch sample 1 of each
corner). At ss_cold the differential output is still
up to 23.7 mV from its settled value when the switch starts to open
(follower bench, extracted), where THD now reads -50.6 dBc with the plates
grounded in reset, against -44.9 dBc when they kept up to 17 % of the
previous sample.

A faster channel would therefore need a faster comparator at ss_cold before
anything else, and then a faster bit loop.
