.. ==============================================================================
.. design_notes.rst  --  failures met while building, with cause and fix
.. ==============================================================================

============
Design notes
============

1. Whole-channel run time
=========================

The first whole-channel transient at tt ran at about 7.8 s of CPU per
simulated ns, so the 286 ns record would have taken over half an hour on one
thread. Three causes were found by timing 12 ns to 40 ns slices of the run.
(The record then ended at 286 ns; it now ends at 288 ns, see note 6.)

* ``tran 5p`` without a maximum step made ngspice cap every step at 5 ps.
* XSPICE lowers trtol from 7 to 1 for the whole circuit as soon as an A device
  is present, which tightened the truncation error test sevenfold.
* The operating point failed through gmin and source stepping for about 86 s
  before falling back to a transient start.

The bench now runs ``tran 100p 288n 0 50p uic`` after ``set xtrtol=7``, with
``reltol=1e-3 abstol=1e-10 chgtol=1e-13`` on that deck alone. The first run
with those settings took 6 min 16 s at tt (schematic, with a first cut of the
comparator). About 10 ms of every Newton iteration is spent loading about 700
PSP devices, so the device count of the boundary cells and the arrays is what
sets the run time from here.

With the present cells the run took 8 min 20 s at ss_cold on one thread
(``signoff sim signoff/channel.toml channel --corner ss_cold``, schematic),
inside the 10 minutes asked for, while three other ngspice runs shared the
machine. The same runs took 8 min 31 s at tt, 8 min 22 s at ss_hot and
9 min 55 s at ff_hot.

2. Held decision set the next bit
=================================

In the first whole-channel run, a comparator whose decision outputs fell about
0.3 ns after the rising clock edge was still high when the pointer moved 150 ps
after that edge. The held decision then set the next bit's latch, and the codes
ran to strings of ones (ENOB 1.9 bit at tt, schematic). This is the hazard of
finding R1 seen from the pointer side. The decision outputs are gated with the
evaluation phase inside the comparator, so they fall within tens of
picoseconds of the clock edge, well before any pointer can move.

3. Comparator outputs glitched at the start of evaluation
=========================================================

In a PMOS-input StrongARM both outputs rise together before one of them falls
back. In an earlier version of the comparator both decision outputs rose for
a moment at the start of evaluation at ss_cold (whole-channel run, schematic),
so both sides' bit latches could be set. Each decision output now needs its own side
above and the other side below a low-threshold detector, with the winning
side delayed by one more inverter than the losing side's check, so dp and dn
are never high together; clk pulls both low one gate after its rising edge.

4. Follower
===========

Failures of the follower's first cut, each with the fix now in the schematic:

* Plain transmission-gate input switches were too resistive to track the
  tone at ss_cold. The input switches are bootstrapped NMOS, 3 um wide, with
  a 97 fF boost capacitor.
* Plain top-plate switches lost gate drive with the top plates near 0.45 V at
  ss_cold. They are bootstrapped too, with a 183 fF boost capacitor for a
  nearly constant gate drive.
* The output common mode sat too low for the sinks. The follower devices have
  L = 0.3 um, which lowers their gate-source drop.
* The top plates floated in a gap between the reset and the sampling window.
  A slowly falling copy of phi_r bridges the gap in the window gate.
* The follower bench's operating point failed at ss_cold, because B's top
  plates float until B's first reset. The bench gives node hints for the reset
  state.

5. cdac
=======

* Clearing a latch while its ground switch was still driven drew a
  shoot-through current. The ground switch's gate is NOR(qb, clr).
* The reference switches of the bottom plates have only about 0.6 V of gate
  drive at ss_cold (about 0.56 kohm, a pole near 0.15 ns). Not fixed; the loop
  bench shows about 1.7 ns from the evaluation edge until the top plates settle
  within 1.5 mV at ss_cold, which is inside the 2 ns bit period.

6. Last decision read too early
===============================

With all seven decisions read at the rising edge that starts the next period
0, the last decision, which starts 1 ns before that edge, was read before its
latch was set at the slow corners: the last bit was 0 in nearly every code at
ss_cold and ss_hot (channel bench, schematic). This is case C3 of the design
review. Bits 6 to 1 are now read at the falling edge that starts the last
evaluation, and the last decision from the comparator's held output at the
rising edge that starts period 1, while that comparator stays disabled. ENOB
at ss_hot rose from 5.64 to 6.32 bit (``signoff sim signoff/channel.toml
channel --corner ss_hot``, schematic, before the clock buffer of note 8). The
record now ends at 288 ns, 2 ns later, so that the last strobe still falls
inside it.

A first version held bits 6 to 1 in 12 extra flip-flops, and the logic's
share of power rose from 0.77 to 1.24 mW (OpenSTA, synthesised netlist, tt
run's activity). The bits are now read into dout itself, which is whole while
dvalid is high; the logic's share went back to 0.83 mW.

7. Reference switch width
=========================

To cut the reference error at the comparator edges at the slow corners, the
triode switch from the vref pin to vref_a and vref_b was made three times
wider (120 um). The error did not fall at ss_cold and ss_hot (3.3 and 3.6 mV
against 3.8 and 3.1 mV) and rose at tt (2.23 against 1.46 mV), so the 40 um
switch was kept. The error is set by the charge the bottom plates draw within
an evaluation, not by the switch. The reference_error row stays open at the
slow and fast corners.

8. Slow clock edge left small residues undecided at ss_cold
===========================================================

With a sg13g2_buf_4 on the clk pin, the whole channel reached only 2.6 bit at
ss_cold (schematic). Waveforms of sub-SAR A at ss_cold showed residues of 5 to
7 mV that never resolved: the buffered clock fell over about 0.3 ns, the
comparator tail opened over another 0.4 ns, and during that slow integration
the input pair's drains kicked the floating top plates by as much as the
residue itself, in the direction that cancels it. The decisions came after clk
had risen again, so no capacitor moved (case C2 of the design review). The
buffer on the clk pin is now a sg13g2_buf_16, and ss_cold reached 5.31 bit
(``signoff sim signoff/channel.toml channel --corner ss_cold``, schematic). The
comparator bench drives its comparator from its own buf_4 and does not load
that buffer with the follower and the other comparator, which is why it did
not show the effect.

9. Comparator delay at ss_cold
==============================

comparator_delay asks for 0.9 ns at 3 mV at every corner. The comparator meets
it at tt, ss_hot and ff_hot (0.45, 0.81 and 0.34 ns) but takes 1.007 ns at
ss_cold with the top plates at 0.45 V, where the input pair has about 0.6 V of
gate drive left at 1.08 V (comparator bench, schematic). Three attempts, each
simulated with the comparator bench's cases at ss_cold:

* Attempt 1, the cell as built: a first tail of 6 um and a main tail of 40 um
  that opens two inverters after clk, for a low-overdrive integration that
  keeps the offset small (sigma 3.38 mV over 50 samples at tt against 4.0,
  from ``signoff run`` in ``.ci/run``).
  1.007 ns.
* Attempt 2, the main tail opened by clk directly and the input fingers widened
  from 2.1 to 3.2 um: 0.888 ns, but the decision then came so close to the
  rising edge that the held SR latch missed it, and the shorter integration
  would raise the offset. Not taken.
* Attempt 3, the input pair's drain nodes equalised in reset instead of
  grounded, which removes their charge-up time: 0.846 ns with the wider
  fingers, but the comparator then kept a memory of the previous decision and
  made the second decision of each case wrong. Not taken.

The row stays in ``signoff/pending`` with 1.007 ns. Of the 1.0 ns, about
0.13 ns is the tail opening, 0.5 ns the common-mode rise and regeneration of
the latch at 0.45 V, and 0.37 ns the detectors and gates that keep dp and dn
apart (note 3).

10. Loop bench false alarm and operating point
==============================================

The one-bit loop bench first judged the next bit by its bottom-plate voltage
and reported it disturbed at both slow corners. The waveforms showed the bit 5
latch untouched: its bottom plate dips by up to 78 mV through the top plate
while bit 6's capacitor switches, because its reference switch has only about
0.6 V of gate drive at ss_cold. The bench now judges the gates of bit 5's
ground switches. At ss_hot the bench's operating point failed, so it starts
from zero with the top plates held at their residues by the bench until 3 ns.

11. Follower bench stopped at the slow corners
==============================================

With abstol=1e-10 and chgtol=1e-13, chosen at tt to shorten the follower
bench, the run stopped at 134 ns with a time step too small at ss_cold and
ss_hot, so follower_thd had no value there. A series resistor in the sink
replica and rshunt did not help; ngspice's default tolerances, a 10 ps step
limit, and abstol=1e-11 with chgtol=1e-14 all ran through. The bench uses the
last, the fastest of the three (9 min 47 s at ss_cold, with other runs sharing
the machine).

12. Default decision and side exclusion in the cdac
===================================================

The default pulse, the exclusion of the two sides of each bit and the control
latches failed several times before they held. Each case was found with the
loop or sub-SAR bench at ss_cold (schematic).

* With the default pulse device beside the decision device at the top of the
  set stack, every pulse shared charge between qb and the floating stack
  nodes. qb fell by up to 0.15 V, the bottom plate by 50 mV, and the next
  residue moved from 3.02 to 2.54 mV. The lock now sits at the top of each
  stack.
* When one side set, the fall of its lock gate pulled the other side's qb
  down by 0.12 V, and the loop settled in 1.84 ns instead of 1.68 ns. A PMOS
  gated like the lock now holds the losing qb high, and the loop settles in
  1.70 ns.
* A 1 mV residue decided 0.85 ns after the falling edge, so dp pulled the p
  side's qb only halfway before clk cleared it. The n side's lock, gated by
  that qb, then conducted too little for the default pulse, and neither side
  was set (67 errors in 128 cases). Cutting the p side during the pulse
  broke bit 6's default outright (53 errors), and restoring an unflipped p
  side left 4. Each lock is now gated by the other side's q inverted, so a
  half-set qb no longer blocks the default (0 errors in 192 cases).
* A precharge of the set stacks of unpointed bits, always on, fought dp, dn
  and the pulse in every cycle, and the channel's analog power rose from 1.10
  to 1.89 mW at tt. Gating the precharge after the pulse brought it to
  1.48 mW. The pointer device now sits at the foot of each stack, so neither
  the pulse nor a decision swings a node of an unpointed bit, and a lone cdac
  clocked at 500 MHz draws 66 uA at tt (127 uA before). A chain of minimum
  width for the pulse drew 40 uA but no longer set bit 6's default at
  ss_cold (35 errors), so it was not taken.
* The default pulse lasts 0.19 ns at ss_cold against the 0.1 ns of the plan
  (0.086 ns at ff_hot). A shorter pulse could not set bit 6 at ss_cold. The
  pointer still moves only after the pulse has ended at both corners
  (interface bench).
* The sub-SAR bench first released the top plates before a half-period clear
  had brought the bottom plates back to vref, an 8.7 mV error on every
  residue, and launched ptr3 0.2 ns after the falling edge, which broke the
  hold of the delayed pointer latch at ss_cold. The bench now clears for a
  whole period and launches every control with the logic delays of the
  channel bench (1.0, 0.5 and 0.3 ns).
* The cdac's clock load on the comparator bench's own buf_4 left the ss_cold
  decision at the high common mode unfinished. The comparator and offset
  benches hold the cdac's clk at vdd, since the arrays only load dp and dn
  there.

13. Comparator speed, offset and its drawn wiring
=================================================

The comparator was made faster for the extraction margin of finding R8.
Each figure below is from the comparator or offset bench on the schematic,
unless it says extracted.

* A detector NMOS with its gate on one latch output and its source on the
  other fired only when the outputs were about 0.7 V apart at ss_cold
  (threshold plus body effect), which made the 0.08 V case slower (0.906
  against 0.835 ns). Each decision output is instead a NOR3 of its own
  detector, the other side's delayed detector and clk.
* With the tail opening fully on the clk edge, ss_cold reached 0.744 ns but
  the offset sigma rose to 4.46 mV over 50 samples at tt, most of it from
  the latch PMOS (3.1 mV with only that group mismatched, 1.8 mV with only
  the input pair). The main tail again opens two gate delays after clk,
  behind a first tail widened from 6 to 16 um: 0.778 ns at ss_cold and
  3.16 mV of sigma. A 6 um first tail gave 2.58 mV but took 0.93 ns for a
  0.5 mV input at ss_cold, so its bit check failed.
* Fingers under 0.6 um from the kit's generator carry Metal1, Metal2 and Via1
  spacing errors between their gate and diffusion contacts, so every finger
  is at least 0.6 um and weak devices take a longer L.
* The first drawn comparators showed 3 to 17 mV of systematic offset at tt
  (extracted): xp and xn differed by 0.38 fF, and clk coupled 1.8 fF into
  outp against 0.85 fF into outn through the NMOS clock gates beside the
  latch. Mirroring the p and n blocks about the common centroid, facing xp
  to xn, vdd dummies between latch and input pair, a clk track of its own
  under the NMOS row and a 4 um extension of the outn track brought it to
  0.23 mV.
* The drawn comparator routes every net through a track channel, which puts
  about 26 fF on each latch output (1 fF was estimated) and 15 to 21 fF on
  the detector nodes. Extracted, it decides no 3 mV input within the low
  phase at ss_cold and ss_hot (0.521 ns at tt, 0.345 ns at ff_hot). A
  narrower track pitch raised the load and a wider one did not lower it. A
  compact latch core with local wiring (under about 4 fF on outp and outn)
  is needed. Until then the channel simulates the comparator's schematic
  with its estimated wire loads, and the drawn comparator's configuration
  stays open (signoff/pending).
* Scaling the wiring capacitors of that extraction and rerunning the
  comparator_block deck at ss_cold by hand showed where the time goes. With
  every wiring capacitor at 0.3 times its value the comparator decided in
  0.667 ns, and at 0.1 times in 0.608 ns. Scaling only outp and outn to
  0.15 still left it undecided, and scaling outp, outn, xp, xn, the
  detector nodes and the clock nets (clk, clk_i, clk_d) to 0.15 gave
  0.672 ns. The tail and tail_m nodes at 0.7 times made no difference. The
  whole comparator must therefore be about three times more compact, not
  only its latch.
* The second layout packs multi-finger cells (tails of 5 um fingers, latch
  PMOS of four fingers, input pair in six groups with a vdd dummy at each
  end) outward from a mirror axis between the latch halves, puts the
  enable latch, clock drivers, tails and SR latch to the left, shares
  channel tracks between nets that do not overlap, and takes nets that
  reach only gates (clk, clk_i, en_b, inp, inn) to tracks above and below
  the rows. Its area is 2647 um2 against 6024 um2. Extracted, outp and outn
  carry 19.5 fF, xp and xn 24 fF, the detector nodes 12 to 20 fF, clk
  36 fF and clk_i 32 fF. It decides in 0.569 ns at tt and 0.368 ns at
  ff_hot and still decides nothing within the low phase at ss_cold and
  ss_hot (``signoff run signoff/comparator.toml``, extracted), so it is
  slower at tt than the first layout. Its systematic offset was not
  measured. Removing the wiring of outp and outn from its extraction gave
  0.393 ns at tt, and removing that of xp and xn 0.460 ns (comparator_block
  deck by hand). Two rows with a channel between
  them leave about 8 um of drop on every latch terminal, so outp and outn
  cannot come under 4 fF this way. A latch core with its own local wiring
  is the next attempt, and the schematic keeps its estimated wire loads
  until then.
* In the channel's comparator bench, run with the second layout extracted
  (``signoff sim`` on a copy of the channel configuration that names the
  comparator's layout), the decisions at tt took 0.58 to 0.70 ns and the
  0.5 mV case stored the wrong bit in small_n. At ss_cold no case was
  decided.
* The kit's multi-finger cells draw a gate contact on every finger, and
  their Metal1 pads are 0.08 um apart at L = 0.13 um and 0.15 um apart at
  L = 0.2 um (M1.b). The pads of one gate net are joined by a Metal1 strap,
  and fingers with different gate nets are never placed in one cell.
* Dummy fingers at the ends of the input pair groups, with source and drain
  on tail and the gate on the group's input, were kept by netgen as extra
  devices. The dummies are now separate cells with every terminal on vdd.
* With clk beside clk_i and en_b on the gate tracks beyond the rows, clk
  coupled 12 fF into clk_i and 10 fF into en_b, and with inp and inn beside
  the clock tracks the low case at tt was decided wrong (extracted). Empty
  track slots now keep the clock tracks apart from each other and from the
  inputs.
* The third layout is drawn as two bands of the same rows and channels. The
  core band holds the input pair, the latch with its reset and disable
  devices and the output inverters, so its channel carries only the latch
  nets. The periphery band below it holds the detectors and decision gates
  under the core, with the SR latch between the detector halves and the
  tails, clock drivers and enable latch to the left. Metal5 columns join
  the nets of both bands. Every source and drain drop starts at the channel
  end of its contact's Metal2 stripe rather than its centre, and the latch
  PMOS are two 2 um fingers a side. Its area is 2585 um2.
* The first two-band layout met block_delay at every corner (0.408, 0.899,
  0.876 and 0.273 ns at tt, ss_cold, ss_hot and ff_hot, ``signoff run
  signoff/comparator.toml``, extracted), but only through its systematic
  offset. At tt the 0.08 V case still decided for dp at -64 mV and the
  vcm_high case at -16 mV (comparator_block deck by hand, extracted). Its
  tracks put xp beside tail and xn beside outp (3.3 fF more from tail to xp
  than to xn), and dn ran past the SR latch to the left. The latch tracks
  are now nested between the vdd and vss tracks and the SR latch sits
  between the detector halves, so dp and dn cross the centre with equal
  length. The comparator_block bench applies only a positive input, so an
  offset that favours dp shortens the measured delay instead of failing it.
  A case of the opposite sign would catch it.
* The offset at the low common mode is very sensitive to the balance of
  the latch wiring. An ideal 0.2 fF on outp and 0.1 fF on xp moved it from
  -4.4 mV to within 1 mV, and each um of outn track moved it by about
  5 mV (tt, extracted). The outn and xp tracks are lengthened by 1.1 um,
  which leaves +0.19 mV at 0.08 V and -0.06 mV at vcm_high (bisected to
  0.125 mV, comparator_block deck by hand, extracted).
* Balanced, the third layout carries 15.9 and 16.3 fF on outp and outn,
  19 fF on xp and xn, 32 fF on clk, 25 fF on clk_i, 19 fF on clk_d and 8 to
  14 fF on the detector nodes. It decides in 0.537 ns at tt and 0.347 ns at
  ff_hot and decides nothing within the low phase at ss_cold and ss_hot
  (``signoff run signoff/comparator.toml``, extracted). DRC is clean and
  netgen matches it against the schematic without its wire loads, which
  therefore stay in place.
* Scaling every wiring capacitor of that extraction by 0.7 gave 0.928 ns at
  ss_cold and 0.807 ns at ss_hot, by 0.6 gave 0.878 and 0.768 ns, and by
  0.5 gave 0.833 ns at ss_cold. Halving only the latch nets, only the
  detector nets or only the clock nets (clk, clk_i, clk_d, en_b) left
  ss_cold undecided (comparator_block deck by hand, extracted). The whole
  comparator's wiring must therefore fall by about 40 percent. Bands of the kit's cells, each in its own guard
  ring with every terminal dropped to a track channel, do not reach that.
  The latch core still needs its own Metal1 and Metal2 wiring between
  abutted devices.
* A track pitch and channel gap of 0.5 um instead of 0.6 and 0.7 um raised
  outp to 16.4 fF and xp to 20.7 fF (extracted), so the wider pitch stays.
  Input pair fingers of 4.2 um, half as many, lowered xp only from 18 to
  17.3 fF (extracted, with the earlier track order) and were not kept.
* The comparator_block bench applied only +3 mV, so the unbalanced layout
  above, with its offset favouring dp, passed as fast. The bench now applies
  3 mV of both signs at both common modes. The third layout then reads
  0.537 ns at tt and 0.359 ns at ff_hot, the negative cases being the
  slower at ff_hot (``signoff run signoff/comparator.toml``, extracted).

14. Follower control latches and drawn wiring
=============================================

* With the four control latches, the follower benches' operating point
  failed at ss_cold through gmin and source stepping. Skipping it left the
  bias node charging for about 30 ns, which starved the sinks in the first
  samples (THD -50.5 dBc at ss_cold, schematic). The follower benches now
  put 10 Gohm on every node (rshunt), with which the operating point
  converges. It leaks about 0.1 nA per node.
* The first layout carried 50 to 150 fF on each phase line against the 3 fF
  estimates. The sel_a latch's first inverter could not discharge sel_a_n in
  time, A's top-plate switch never closed, and the opening read 1.57 ns at
  ss_cold (extracted). The window buffer's first stage became a NAND with
  phi_r_b, the phase drivers two to four times wider, the latch inverters
  2/1 um, and each latch was placed with its inverters.
* Each boost node carried about 35 fF of wiring, so the 97 fF input
  bootstrap capacitor lifted the switch gate only to about 0.9 V and THD
  read -4.3 dBc at ss_cold (extracted). The input bootstrap capacitors are
  now 16 um (390 fF) and the top-plate ones 14 um (296 fF), each beside its
  switch.
* Launched a whole period ahead through the en_s latch, en_s_l fell right
  after the sampling edge and cut short the clk-gated fast turn-off of the
  input switch, so THD at ss_cold fell from -54.6 to -44.9 dBc (schematic).
  The turn-off no longer waits for en_s (-48.9 dBc).
* In the whole channel at ss_cold, the top plates are not grounded in reset:
  the window path closes the top-plate switch about 0.57 ns after clk rises
  and the bootstrapped gate needs another 0.3 ns, so the top plates stay
  near 0.23 V (extracted). The sinks, on in track, still pull the outputs
  to the new sample. Not fixed. A phi_r_b branch in the gate NOR slowed the
  opening to 1.10 ns at ss_hot and was reverted. A drawn reset device on
  each plate grounds them (note 22), but it is not in the design yet.
* The drawn follower draws 614 uA at tt in the channel (277 uA for the
  schematic with its latches, 232 uA in the first cut), from the wider
  drivers and bootstrap capacitors and about 2 pF of wiring. With it,
  channel_power reads about 3.0 mW at tt against the 2.5 mW row. Not fixed.
* sink_headroom is still missed (0.84 to 0.90 extracted). A DC run at ss_cold
  with each sink fed from a 10 uA diode gives a ratio of sink current at
  0.18 V to that at 0.40 V of 0.879 at L = 0.5 um and 1 um and 0.857 at
  2 um, at the same W/L, so a longer or wider sink does not reach 0.95 at the
  lowest output of 0.16 to 0.18 V. It needs a higher lowest output. No
  attempt was simulated.

15. Top-plate feedthrough of the drawn follower
===============================================

With the drawn follower, ENOB at tt fell from 7.12 bit (schematic follower)
to 5.43 bit (extracted), and the codes showed errors of up to 1.5 LSB.
The extraction holds 13.3 fF from each follower output to its own top plate,
from the interleaved source and drain fingers of the top-plate switch and
their parallel stubs. While one sub-SAR converts, the other's reset and
track move the follower outputs, and this coupling kicks a differential,
signal-dependent error into the floating top plates. Removing these four
capacitances from the extracted netlist gave 6.50 bit at tt, and adding
equal capacitances from each output to the other side's top plates gave
6.64 bit (channel deck at tt, one run each).

A 2.9 um cap_cmim (13.1 fF) from each top plate to the other side's follower
output was then drawn, with the top-plate tracks moved next to the rows
that they serve. The kit's TopMetal1 width rule allows no smaller capacitor,
so the feedthrough was over-compensated by about 4.3 fF on A and 2.1 fF on
B. The channel read 5.47 bit at tt, 4.83 at ss_hot and 3.69 at ff_hot, the
codes alternated by about 0.8 LSB between A and B, and the follower benches'
operating point failed at ss_cold (``.ci/run`` on a clean clone). The extra
tracks also slowed the top-plate opening at ss_hot from 0.877 to 0.954 ns,
and turn-off devices widened from 8 to 16 um brought it back to 0.897 ns
(follower configuration, extracted). The capacitors were taken out again and
the first drawn follower is the one in use. Dummy switches of the same
geometry as the top-plate switches, cross-coupled and placed beside them,
would match the feedthrough by construction and are the next attempt.

Each top-plate switch now has an always-off copy beside it (MDUM_A_P,
MDUM_A_N, MDUM_B_P and MDUM_B_N) with the same width, length, fingers and
strip drawing, its gate on vss and its drain on the other side's output.
Each top plate then takes the same feedthrough from both outputs, and the
other sub-SAR's reset and track reach it in common mode only. Both outputs
must cross the whole channel for this, so each has a track of its own.

* In the first drawing, out_n had a new track above out_p, between phi_r and
  window. The residual coupling (own output minus other output) was
  -0.57 fF on topa_p, +0.57 fF on topa_n and under 0.02 fF on B, and the
  opening read 0.896 ns at ss_hot. The channel read 5.21 bit at tt, because
  A's codes sat 1.8 LSB below B's. The new tracks coupled 8.6 fF from
  open_a into out_n and 19.3 fF from phi_r into out_p, with the other output
  near neither. open_a rises while A's switch is still closed, so it shifted
  A's samples only.
* The outputs now lie between phi_r and clk, which move alike for every
  sample, above the open_b and hold tracks. Placed lower, or between vss and
  a vdd track, they lengthened the window logic's stubs and slowed the
  opening at ss_hot to 0.90 to 0.92 ns. With A's top plates on the hold
  track, A carried 16.3 fF from each output against 11.5 fF on B, and the
  channel read 5.89 bit at tt with amplitudes of 62.3 and 61.0 LSB on A and
  B, a gain difference from the unequal top-plate loads.
* A's top plates are now taken out on the phi_s track next to vss, the
  mirror image of B's on the en_s_l track next to vdd. Each plate takes
  10.0 fF (A) or 11.5 fF (B) from each output with a residual under
  0.005 fF, and the two outputs' couplings to any line of one sub-SAR differ
  by at most 0.4 fF. The follower configuration passes with the opening at
  0.494, 0.813, 0.876 and 0.338 ns at tt, ss_cold, ss_hot and ff_hot
  (extracted).

The channel runs with the dummy switches are listed below, each made by
``signoff sim signoff/channel.toml channel`` at one corner with the follower
extracted and the other blocks on their schematics.

====================  ==============  ==========  ==========  ===============
Run                   Drawing         ENOB (bit)  Power (mW)  vref error (mV)
====================  ==============  ==========  ==========  ===============
build/ch_tt_1         first           5.21        3.16        1.90
build/ch_ss_cold_1    first           4.86        2.53        4.14
build/ch_tt_2         A on hold       5.89        3.15        2.02
build/ch_ff_hot_2     A on hold       3.47        3.88        2.77
build/ch_tt_3         present         6.46        3.15        1.85
build/ch_ss_cold_3    present         5.02        2.53        4.16
build/ch_ss_hot_3     present         5.86        2.55        3.02
build/ch_ff_hot_3     present         3.39        3.88        2.66
====================  ==============  ==========  ==========  ===============

At tt the remaining error is 0.40 LSB rms, with B's amplitude 1 % above A's
because B's plates carry 2.9 fF more. At ss_cold the first recorded sample
of A reads 3.7 LSB low and A's amplitude is 2.8 % below B's (notes 14 and
16). At ff_hot the codes with bit 1 set read 1 to 6 LSB low and the others
read high, which points at the late decisions or the cdac rather than the
follower. Neither was analysed further.

The dummies and their tracks also load the follower outputs. In the follower
bench at ss_cold the differential output is still up to 25.9 mV from its
settled value when the top-plate switch starts to open, against 18.4 mV
before, and THD rose from -46.7 to -44.9 dBc against the -45 dBc row
(``.ci/run`` on a clean clone, extracted). follower_thd is therefore listed as
missed at ss_cold. Most of that loss comes from the top plates that are not
grounded in reset (note 22).

16. Comparator kickback in the channel at ss_cold
=================================================

In the whole channel at ss_cold (schematic, logic delay 1.0 ns), comparator A
decided bit 1 on the wrong side with a residue of +7.2 mV. At the falling
clk edge the input pair kicked the floating top plates by -11 mV
differentially and +55 mV in common mode, and the decision came 0.9 ns
later on the side of the kick. The differential part depends on the DAC's
state, because the caps still on vref sit behind the cdac's resistive
reference switches and the switched caps on ground do not, so the kick is
code dependent. An 8 mV residue of sub-SAR B stayed undecided in the same
run. The comparator then had its tail opened fully on the clk edge. The
present comparator opens its main tail two gate delays later again (note
13), which softens the kick. The comparator bench drives symmetric top
plates through 10 kohm and cannot show this case. Not fixed.

17. Run times and crossed corners
=================================

The extracted whole-channel run (drawn follower, schematic comparator and
cdac) took 10 min 26 s at tt and 10 min 36 s at ss_cold on one thread, with
three to four other ngspice runs sharing the machine (``signoff sim
signoff/channel.toml channel --corner C``), inside the 12 minutes asked
for. The control latches and the default decision bring the deck to about
1,250 MOS devices. With the dummy switches, in a ``.ci/run`` on a clean
clone where eight runs of CI and two other runs shared the 8 cores, it took
12 min 15 s at tt, 11 min 27 s at ss_cold, 10 min 39 s at ss_hot and
12 min 37 s at ff_hot. That ``.ci/run`` took 59 min 47 s, and its comparator
bench ran out of time at tt, which led to the shorter comparator bench of
note 18. With that bench, ``.ci/run`` on a clean clone with nothing else
running took 49 min (2,939 s) on 8 cores, against the 30 minutes aimed at,
and the channel runs took 10 min 18 s to 12 min 7 s with eight runs
sharing the machine. ff_hot, the slowest, is just over the 12 minutes
asked for. With trtol 3 in the channel bench (note 19) and the shared cdac
nodesets, ``.ci/run`` on a clean clone took 54 min (3,266 s, 371 CPU-minutes)
on 8 cores with nothing else running. The follower bench (about 20 minutes a
corner, two cdacs of 360 devices each as its load), the 50 offset samples
(about 2 minutes each) and the comparator bench (about 13 minutes a corner)
take most of that time.

``make offset-yield`` has not been run. Its 300 mismatch samples take about
2.5 minutes each on one thread, about 95 minutes on 8 cores, so the yield
of the A-B offset difference under 8.2 mV is not known yet. The 50 samples
of ``.ci/run`` give a sigma of 3.16 mV at tt (schematic with wire loads).

``make crossed`` runs each block's shortest bench at the crossings of the
specification's ranges (signoff/sweeps/crossed.toml): ff_low_hot (ff, 1.08 V,
85 C), ss_high_cold (ss, 1.32 V, -20 C), and ss and ff with the passives of
the other extreme (ss_cold_bcs, ff_hot_wcs). A first run, with the follower
drawn with cross-coupled capacitors (note 15), stopped at the phases bench's
operating point at ss_high_cold and ss_cold_bcs and at the comparator
bench's early common-mode read. With the present follower and benches
(``signoff sim signoff/sweeps/crossed.toml BENCH``, follower extracted):

* The phases bench opened the top plates 0.494, 0.479, 0.809 and 0.340 ns
  after the sampling edge at ff_low_hot, ss_high_cold, ss_cold_bcs and
  ff_hot_wcs, against 0.9 ns.
* The one-bit loop stored the right bit for residues of plus and minus 3 mV
  and 30 mV at all four crossings, with the next bit untouched and the loop
  closed in 1.59 to 1.73 ns.
* The sub-SAR bench counted no bit errors over its 192 cases at any
  crossing. Ten of them took the default decision at ss_cold_bcs and none
  elsewhere.
* The comparator bench decided 3 mV in 0.436, 0.435, 0.799 and 0.288 ns at
  ff_low_hot, ss_high_cold, ss_cold_bcs and ff_hot_wcs (schematic). At
  ss_cold_bcs its 0.5 mV case decided 0.93 ns after the falling edge and
  the default pulse stored the n side, as at ss_cold (note 18), so the bench
  withheld delay_ns there. This case is listed with comparator_delay in
  signoff/pending.

The crossings were run again on the present design, with the follower and
channel benches as well, in note 28.

18. Operating point of the benches around the drawn follower
============================================================

In the first whole ``.ci/run`` with the drawn follower (clean clone), the
operating point of the follower, phases and comparator benches failed at
ss_cold through gmin and source stepping, so top_plate_open had no value
there and the window-width fault could catch nothing. Starting from gmin
stepping (noopiter) mended ss_cold but broke the comparator bench at ss_hot.
The cause was the two cdacs that load the follower: with clr and ptr low,
each of their 28 bit latches is bistable and had no starting state. The
benches now instantiate them through a wrapper (cdac_cleared) whose
nodesets start every latch cleared, and the operating point converges at
every corner (phases bench 0.820 ns at ss_cold, follower bench
THD -46.7 dBc at ss_cold, extracted follower).

The comparator bench forced its SR latches to the wrong side with initial
conditions, which also stopped the operating point at ss_cold once the
loading cdacs were cleared. Nodesets in their place let the operating point
settle with each latch at its metastable point (0.64 V at tt), so the bench
now sets no starting side. Each case's second decision has the other sign
and must flip the latch that the first one set.

The same bench tied the clk pin of each case's cdac to a node that nothing
drove, so the cdac's control latches floated, and the 0.5 mV case left one
bit latch wrong at tt and ss_hot. The cdac now takes the case's clk, as in
a sub-SAR. The bench then decides 3 mV in 0.426, 0.804, 0.721 and 0.286 ns at
tt, ss_cold, ss_hot and ff_hot (schematic), the extra clock load of the
cdac on each case's buf_4 adding about 25 ps at ss_cold. At ss_cold the
0.5 mV case decides 0.93 ns after the falling edge, too late for the bit
latch, so the default pulse stores the n side and the bench withholds
delay_ns there.

The comparator bench then ran past its 30 minutes at tt in ``.ci/run``,
with other runs sharing the machine. Its eight cases and their clocked
cdacs were simulated through the follower's 20 ns run, and the extracted
follower through the cases' run. The cases' clock is now held high while
the follower runs, the follower's supply is switched off for the cases'
run, and that run's step limit is 5 ps instead of 2 ps. A run at one corner
takes about 13 minutes with four sharing the machine instead of 26, and the
delay at tt moved by under 1 ps.

19. Wrong decisions at ff_hot with the drawn follower
=====================================================

With the drawn follower and its dummy switches, the channel reads 3.39 bit
at ff_hot against 6.63 bit with the follower's schematic (``signoff sim
signoff/channel.toml channel --corner ff_hot``, with and without
``--schematic``). The ff_hot deck was run again with the top plates, the
follower outputs and both comparators' decisions saved. Comparator A
decided 28 of 105 evaluations against the sign of its top-plate residue,
and comparator B 25 of 112. The wrong decisions fall on bits 4 to 0, in both
directions, for residues of 2 to 27 mV, while every residue above 27 mV was
decided right. At the falling clk edge the kickback lifts the plates by
about 80 mV in common mode and moves them by up to 6 mV differentially, and
the decision follows about 0.25 ns later with 8 to 14 mV still on the
plates in the wrong cases. The comparator bench at ff_hot, with its inputs
driven through 10 kohm, decides 3 mV right at both ends of the range.

Both comparators evaluate on every falling edge, so B's kickback could
reach A's plates through the follower's wiring, but A's wrong decisions do
not follow B's: B decided the other side in 33 of the 53 wrong decisions
under 30 mV and in 44 of the 59 right ones.

The cause was the channel bench's time-step control, not the circuit. To keep
its run time the bench ran with reltol 1e-3 and trtol 7, and through the
comparators' regeneration at ff_hot the simulator took steps of 30 to 50 ps.
The saved ff_hot deck was run again with one setting tightened at a time
(each run on one thread, wrong decisions counted from the saved decision
outputs against the residue before the falling edge):

=============================  ==========  ================  ================
Setting                        ENOB (bit)  Wrong, A          Wrong, B
=============================  ==========  ================  ================
reltol 1e-3, trtol 7 (before)  3.39        30                26
reltol 1e-4                    6.48        15                14
step limit 10 ps               6.63        14                14
trtol 1                        6.48        15                14
trtol 3                        6.76        13                12
=============================  ==========  ================  ================

With any of the tightened settings every wrong decision left has a residue
under 6.5 mV, about one LSB, which is the code-dependent kickback of note 16.
The bench now sets trtol to 3, which ran in 11 minutes against 17 to 23 for
the others. With it ``signoff sim signoff/channel.toml channel --corner C``
(follower extracted, runs build/tr3_C) gives 6.67, 5.16, 5.62 and 6.76 bit at
tt, ss_cold, ss_hot and ff_hot, against 6.46, 5.02, 5.86 and 3.39 before, in
11 to 14 minutes with six to eight runs sharing the machine. The change at
ss_hot is within the spread of one or two code errors in the 32-sample
record.

20. Channel power at tt
=======================

channel_power reads 3.13 mW at tt against the 2.5 mW row (2.14 mW analog
and 0.98 mW of logic from OpenSTA without a clock tree). A copy of the tt
channel deck with a sense source on each block's supply (run build/pw_tt,
follower extracted, the other blocks on their schematics) splits the
analog supply current of 1.78 mA as follows.

=========================================  ============
Block                                      Current (uA)
=========================================  ============
follower (extracted)                       629
clock buffer (sg13g2_buf_16)               284
comparator A, comparator B                 207, 208
cdac A, cdac B                             198, 199
boundary buffers and reference switches    61
=========================================  ============

The first cut drew 1.10 mW of analog power in all. The drawn follower's
wider phase drivers, larger bootstrap capacitors and about 2 pF of wiring
(note 14) take 0.4 mA more than its schematic, and the control latches, the
default decision and the comparator's wider enable inverter load the clock
net and its buffer. Every block clocks at 500 MHz, so the logic's budget of
1.0 to 1.2 mW leaves about 1.3 mW for the analog part, against 2.14 mW.

A copy of the tt channel deck with every block on its schematic and a
zero-volt source in the supply of each group of devices (run build/prof of
the working copy on the branch power) split the current further. Each
comparator's 40 um enable device, which carries its tail current, draws
77 uA, and the two inverters that drive its 40 um clocked tail 63 uA. The
two followers carry 124 uA, and the follower's phase drivers and bootstraps
most of the rest of its schematic's 378 uA. The 12 stack precharge devices
of each cdac drew 73 uA, far more than their 0.3 to 1 um suggests.

Three attempts were simulated, each with ``signoff sim signoff/channel.toml
BENCH --corner C`` (drawn follower extracted, the other blocks on their
schematics).

* The clock buffer sg13g2_buf_8 in place of sg13g2_buf_16 gave 2.117 mW of
  analog power at tt (from 2.14) with 6.77 bit, and 5.38 bit at ss_cold.
  Most of the buffer's current charges the gates on the clock net, so its
  own share is small. Not kept.
* The stack node of a bit that is not pointed is precharged to vdd, so that
  a decision pulse cannot pull the bit's qb down by charge sharing. Once the
  bit is set, q holds its mid node low through the hold device, so every
  later decision on the same side drew current from vdd through the
  precharge, the decision device and the hold device. A PMOS gated by q in
  series with each precharge device breaks that path. Analog power at tt
  fell to 1.978 mW (channel 2.96 mW). ENOB read 6.67, 5.06, 5.57 and
  6.76 bit at tt, ss_cold, ss_hot and ff_hot, the sub-SAR bench at ss_cold
  counted no bit error, and the default pulse did not move. But the phases
  bench's operating point then failed at tt, with or without nodesets on
  the new precharge, stack and mid nodes, while the same bench with the
  cdac as it was converged at tt in the same working copy, and the
  comparator bench's failed at ss_cold until the new nodes were given
  nodesets. The change is kept on
  the branch power and is not in the design.
* The PMOS of the inverter that drives each comparator's 40 um clocked tail
  was halved from 8 to 4 um, since it only turns the tail off when clk
  rises. Analog power at tt read 2.145 mW against 2.147 mW in ``.ci/run``
  (6.67 bit), because the tail's own gate, not its driver, takes the charge.
  The comparator bench at ss_cold decided 3 mV in 0.786 to 0.796 ns, as
  before. Not kept. This run was made after the last CI run, on a copy of
  the repository.

None of the three attempts comes near the row. The drawn follower's wiring alone takes
about 0.25 mA more than its schematic, and the logic with its clock tree
reads about as much as the whole analog budget, so the 2.5 mW needs a
redrawn follower and a logic with fewer registers on the 500 MHz clock.

21. Default pulse width
=======================

The cdac's default pulse lasts 0.116, 0.183, 0.184 and 0.083 ns at tt,
ss_cold, ss_hot and ff_hot against the 0.1 ns of the plan (``signoff sim
signoff/channel.toml default_pulse --corner C``, schematic), and the pointer
still moves after it at every corner, with margins of 0.125, 0.226, 0.217 and
0.080 ns. At ss_cold the PMOS threshold is near 0.45 V, so the bit latch's
feedback inverter conducts only once qb is below about 0.5 V. A 0.1 ns pulse
is about two loaded inverter delays of the cdac's clock chain there (43 to
63 ps each), and within it the pulse must first empty the lock node,
precharged near 0.65 V, and then pull qb past that point. After the pulse,
the bit's own vref switches and the fall of its bottom plate pull qb back up
through their overlap capacitance.

The attempts were made on a cdac-only deck at ss_cold, with dp and dn held
low and the pulse's delayed edge moved by bisection, so that each gives the
shortest pulse that still sets the n side.

======================================================  ========================
Attempt                                                 Shortest pulse that sets
======================================================  ========================
present cell                                            0.13 ns (bit 6)
bit 6 stack at 10, 15 and 20 um, 2 to 3 times driver    0.10, 0.08, 0.08 ns (bit 6
                                                        only)
stronger feedback PMOS, weaker keeper                   0.12 to 0.13 ns
vref switches driven from a new inverter of q           0.066 ns for bit 6, 0.093
                                                        ns for bits 6 to 1, 0.084
                                                        ns with it on every bit
default device with a lock of its own                   0.094 ns
pulse from a shorter inverter chain                     0.19 to 0.20 ns, or a
                                                        triangular 0.12 ns pulse
                                                        that did not set bits 4,
                                                        3 and 1
======================================================  ========================

No sizing or structure set bits 6 to 1 with margin under 0.1 ns, so the cell
is unchanged and review-R11-pulse stays listed. The default_pulse bench was
split off the interface bench and runs in 13 to 23 s a corner, so a row can
follow the fix.

22. Top plates grounded in reset, not yet in the design
=======================================================

At ss_cold the window path closes the top-plate switch about 1 ns after clk
rises, so the plates of the sub-SAR in reset stay near 0.23 V and each
sample starts from the previous sample of that sub-SAR (231 mV at ss_cold
and 300 mV at ss_hot 1 ns after the reset edge, extracted). Three attempts
were tried as netlist edits on the extracted follower.

* A clk-gated reset stack on each plate, with the switch timing unchanged:
  the switch still closed 0.9 to 1.0 ns after the edge, and its turn-on kick
  left 3.5 to 4.7 mV at 0.9 ns.
* The switch closed early on its own (0.47 to 0.56 ns after the edge): the
  plates discharged through the switch and the output reset with a time
  constant of about 0.14 ns and kept 15 to 33 mV at 0.9 ns.
* Early closing and a reset device on each plate: 0.3 to 0.7 mV.

The third was drawn. Each plate has its own 10 um reset device, split in
halves on both sides of its switch pair so that the dummies' cancellation
holds (residual -0.0019 fF on A and +0.0001 fF on B). A NAND3 of clk, the
latched en_r and the latched select drives one line per sub-SAR that rises
about 0.2 ns after clk, turns the reset devices on, pulls the top-plate
bootstrap's boot_x low and releases its cascode, so the switch closes about
0.7 ns after the edge. The phases bench then read the plates at 0.24, 0.38,
0.24 and 0.18 mV 0.9 ns after the reset edge at tt, ss_cold, ss_hot and
ff_hot, and opened them 0.509, 0.832, 0.883 and 0.349 ns after the sampling
edge. At 1.0 ns clk is half-way through its fall, and its coupling into
out_n moves the plates by 8 to 12 mV through the closed switch whatever the
reset does, so the row proposed for it reads the end of the reset phase at
0.9 ns. With the plates grounded, THD at ss_cold read -57.9 dBc, and with
the followers widened from 30 to 39 um for sink share, the follower bench
read -59.1, -51.0, -50.2 and -59.5 dBc of THD and 0.907, 0.874, 0.898 and
0.850 of sink share (``signoff sim signoff/channel.toml BENCH --corner C``,
extracted). The follower grew to 29,134 um2 and passed its own
configuration.

In ``.ci/run`` on a clean clone this version failed, and it was taken out of
the design again. The comparator bench's operating point failed at ss_cold,
and so did the phases run of the planted window-width fault at ss_hot, so
that fault was not caught. The channel (run build/signoff/channel in that
clone) read 6.30, 5.21, 5.94 and 5.21 bit at tt, ss_cold, ss_hot and ff_hot.
Because each sample now starts from ground, the held amplitude rose by 3 to
4 LSB at every corner, to 65.4 LSB at ff_hot, past the 64 LSB of the DAC's
range, so the peaks clip there. The reference error rose to 7.2 mV at
ss_hot, because the bottom plates that return to vref in reset draw more
charge from fully grounded plates. B's held samples came out 4.2 % larger
than A's at ss_cold in a channel run, because B's plates carry 35.5 fF of
wiring against 30.2 fF on A. Channel power rose to 3.28 mW at tt. Before it
returns, the operating point of the benches around it must be made to
converge, vref or the follower's gain must give back the 5 % of range above
the held peak that the plan asks for, and A's and B's wiring must be
balanced. The drawing was kept on a branch, follower-reset, that this
repository no longer holds.

A fourth attempt was made as an edit of the extracted follower netlist in
copies of the benches' run folders, and it is not drawn. Each plate has a
10 um reset device in series with a 10 um device on clk, the clk device
next to ground. The upper device's gate is a line per sub-SAR, a NOR of the
latched select and the latched en_r, which is settled in the low phase
before the reset edge. The stack then conducts as soon as clk rises and
lets go as soon as clk falls, whatever the window path does. A first form
took the line from phi_r_b instead, and at ss_cold_bcs it fell 0.5 to
0.8 ns into track, so the plates were held at ground while the follower
should have charged them, and THD did not move (-43.06 dBc).

With the clk stack the phases bench read B's plates at 3 mV at the end of
reset at ss_cold_bcs, against 204 mV without it. The figures with the stack
come from the follower, phases and channel decks of ``make crossed``, set to
each corner and run by hand with the edited netlist (extracted follower,
schematic comparator and cdac), one run each. The figures without it come
from ``.ci/run`` on 7b83eb7 at the locked corners and from ``make crossed``
at ss_cold_bcs (note 28).

=============  ===========  =======  ==============  ==================
Figure         Corner       Without  With the stack  Stack, vref 0.49 V
=============  ===========  =======  ==============  ==================
thd_dbc        tt           -58.8    -63.3
thd_dbc        ss_cold      -44.9    -47.9           -42.3
thd_dbc        ss_hot       -50.2    -50.7
thd_dbc        ss_cold_bcs  -43.0    -46.6
thd_dbc        ff_hot       -59.1                    -62.9
top_open_ns    ss_hot       0.876    0.888
enob_bits      tt           6.82     6.89            6.49
enob_bits      ss_cold      5.16     5.26            5.64
enob_bits      ss_hot       5.51                     6.02
enob_bits      ff_hot       6.64     5.93            6.90
enob_bits      ss_cold_bcs  5.22     5.34            5.25
amplitude_lsb  ff_hot                64.03           61.51
=============  ===========  =======  ==============  ==================

The stack meets follower_thd at ss_cold and ss_cold_bcs with vref at 0.47 V,
but it raises the amplitude at ff_hot to 64.0 LSB, where the codes reach the
ends of the range and ENOB falls to 5.93 bit. With vref at 0.49 V the
amplitude clears the range again, but the follower bench's THD at ss_cold
falls to -42.3 dBc. The channel's amplitude at ss_cold and ss_cold_bcs also
falls to 41 to 42 LSB, about 15 % below the 0.47 V runs for a 4 % change of
vref, while the follower bench's held amplitude at ss_cold rises from 0.242
to 0.261 V. Neither change was explained. The opening at ss_hot moves to
0.888 ns, 12 ps inside its row. At ss_cold the bin-1 image of A against B
reads -37.9 dBc with the stack, and a sine fit to each sub-SAR's codes gives
B 2.4 % more amplitude than A, so the gain mismatch of the two sub-SARs, not
the plates' memory, is then the largest error there.

The stack is not drawn. By the placement table, row 1 is full between the
two ends of the follower, so the reset devices could only go beyond its
ends, and the top plates of B would then take about 80 um more Metal4
against about 30 um for A, which adds to the A-B gain mismatch above. The
drawing needs room for each plate's stack beside its own switch pair, a
faster opening at ss_hot, and a vref or follower gain that leaves 5 % of
range above the held peak without the loss of THD seen at 0.49 V.

The stack was drawn afterwards, beside each switch pair, with the outer
groups of both rows moved outwards to make room for it (note 29).

23. Strobes before the first whole conversion after reset
=========================================================

dvalid rose at the 2nd, 6th and 10th rising edges after rst_n was released.
The first two strobes read sub-SARs that had been idle through reset. The
third read A's first conversion, which had neither reset nor tracked,
because en_r and en_s for A's first period 0 are launched a period ahead,
while rst_n was still low. With the model it read 63 whatever the input.
Two flip-flops, cleared by reset and stepped at the end of each of A's
period 0, now enable dvalid from the end of A's second period 0. The first
strobe is B's first conversion, sampled at the 6th rising edge and strobed
at the 14th, and the controls and dout are unchanged. The channel bench now
skips one strobe. Its record is still 32 samples and ENOB at tt is 6.672 bit
(``signoff sim signoff/channel.toml channel --corner tt``). The two
flip-flops raise the logic's power from 0.981 to 1.040 mW (OpenSTA on the
synthesised netlist, with that run's activity).

24. Bin-1 spur of the channel record
====================================

The channel's 32-point record reads a bin-1 spur (fs/2 - fin, the
interleaving image of the tone) of -49.5 dBc at tt, with or without skew
between A's and B's top-plate openings, against the -55 dBc that the design
review asks for with 30 ps of skew. In the drawn follower A's plates open
about 9 ps before B's (0.478 and 0.487 ns after clk at tt). A 72 fF load on
A's switch-off line moves A's opening 28.7 ps later (``signoff sim
signoff/channel.toml channel_skew_edge --corner tt``), 19.7 ps after B's,
and 100 fF puts it 29.4 ps after B's.

=====================================  ============  =====  ==============
Run (tt, extracted follower)           A - B skew    ENOB   Bin-1 spur
=====================================  ============  =====  ==============
channel                                -9 ps         6.67   -49.48 dBc
channel_skew, 72 fF                    +19.7 ps      6.71   -49.55 dBc
channel_skew, 100 fF                   +29.4 ps      6.64   -48.70 dBc
=====================================  ============  =====  ==============

The skew changes at most 3 of the 32 codes, each by one LSB, so the input
switch does set the sampling instant. The spur comes from a gain mismatch
of about 0.7 % between A's and B's samples (the ratio of the even to the odd
samples' amplitude is 0.993 in all three runs, read from their record.txt
files), which alone gives
-49.5 dBc. The record's quantization also lifts bin 1 above -55 dBc for
about half of the tone's phases (an ideal 7-bit quantizer at 60.6 LSB over
400 phases, median -54.2 dBc, a calculation with scripts/spectrum.tcl
that is not kept in the repository), so the target cannot be judged in a 32-point
record. No fix was simulated. The gain difference must be traced to the
drawn top plates' wiring or to the references first, and the spur judged
in a longer record. These runs were made before the strobe change of note
23, which moves the record by one sample.

25. Channel model and its block runs
====================================

The model bench takes every parameter of model/channel_model.sv from short
block runs at the corner and mismatch sample (benches/model.tcl). These
problems were met while building it.

* With a cdac on each comparator's decision outputs, each trial of the
  offset trim search took 22 s at tt. A 5.8 um cap_cmim (about 51 fF) on
  each decision output now stands for the gates of the cdac's set stacks,
  and a trial takes 4 s.
* At ss_cold the 1 ns low phase left inputs near the offset undecided, so
  both brackets of the search closed at their first midpoint and both
  comparators read 0 mV. The search's clock now has a 2 ns low phase, and
  decision times are still taken from the falling edge.
* Held in evaluation at DC, the latch pulls the input pair's drains to the
  tail and leaves the pair in triode, and .noise read 9.2 mV rms at tt. A
  1 kohm load from each drain to ground keeps the pair saturated, as early
  in an evaluation. Over a noise bandwidth of 1/(2t), with t the 10 mV
  decision time, the estimate is 0.19 mV rms at tt. At ss_cold the enable
  latch settled disabled in the operating point, and the estimate read
  105 mV. Each enable latch is now held enabled through 100 ohm, and the
  estimate is 0.15 mV.
* The follower run's operating point failed on single mismatch samples at
  tt and ss_hot. The comparators that load the plates are now held in
  reset, the input starts at the common mode and the SR latches get a
  starting state, and it converges on every sample.
* A return inside a loop of an automatic function crashed vvp (Icarus 13)
  on a garbled parameter file. The number check keeps its verdict in flags
  instead.

At the slow corners each held sample depends on its sub-SAR's previous one,
because the top plates are not emptied in reset (note 22). Three versions of
the follower run were tried at ss_cold. One sample per input from empty
plates gave gains of 0.55 and 0.63 and a model SNDR of 7.1 dB. A third
sample with a one-step carry gave 21.5 to 23.7 dB. The run in use takes a
lead-in pair and two samples per input and fits h(k) = (1 - m) t(k) +
m h(k-1), with m of 0.16 to 0.19 for A and 0.05 for B at ss_cold and 0.001
at tt and ff_hot. It gives 27.0 to 28.8 dB at ss_cold, 4 to 5 dB below the
transistor channel's 32.2 to 32.8 dB, and it puts A's gain above B's where
the channel's codes had A 2.8 % below B. The model_sndr row is therefore
missed at ss_cold by the design (the channel's own SNDR is under 34 dB
there) and further by the model. At ff_hot sample 2 comparator B's offset is
9.1 mV against 3.5 mV at tt with the same draw, so the A-B difference of
11.3 mV takes that sample to 33.0 dB (design review R6).

26. CI time with the model, the flow and the faults
===================================================

``.ci/run`` on a clean clone of 7b83eb7, with nothing else running, passed in
5,387 s (90 minutes, 501 CPU-minutes) on 8 cores, against 54 minutes before
the model, the flow and the new faults. The channel configuration's benches
took 3,743 s and its three planted faults 1,448 s, of which most is the
switch-width fault, which reruns the channel at all four corners about two
at a time. The model bench adds twelve runs of 3.5 to 4.3 minutes, the
agreement bench a channel run at tt beside its block runs, and the flow about
1.5 minutes on two threads in ``make all`` and again in its bench. The CI
time is three times the 30 minutes aimed at. Aiming the switch-width fault at
the model bench instead would cost as much, and the channel and follower
benches at every corner set the floor.

27. Results read from benches narrower than their rows
======================================================

The results tables of the README and the datasheet gave three rows as met,
or as missed at ss_cold alone, from benches that run a narrower case than
the row asks for.

* enob_corners was read from the channel runs, which simulate the
  comparator's schematic, while the row asks for the extracted core. With
  the drawn comparator extracted as well, the channel misses it at ss_cold
  and ss_hot (extracted-channel in signoff/pending).
* comparator_offset was read from the offset bench, which runs the
  schematic at 0.3 V of common mode only. With top-plate sampling and
  monotonic switching the top plates fall with each switched step, so bits
  5 to 0 are decided at lower common modes, and there the drawn comparator,
  extracted, fails the row. Its offset at low common mode depends on the
  balance of its latch wiring (note 13).
* follower_thd was read from the follower bench, whose two cdacs stay
  cleared with their clk pins at vdd and carry no comparators. In the whole
  channel at ss_hot the top plates are not grounded in reset either, the
  cdacs' clear kicks them at the start of track, and the held output fails
  the row.

These failing cases were found in runs outside the project's benches, so no
figure of them is given here, and no bench of the project runs them yet.
The status column of each row now names the case that its figures hold for,
and the three rows stay open in signoff/pending under extracted-channel,
layout-comparator, reset-ground and channel:spec:follower_thd (the last two
were closed by the drawn plate reset of note 29).

28. Crossed corners on the present design
=========================================

The crossings of the specification's ranges were run again after the
changes of notes 18 to 23, with ``make crossed`` (signoff/sweeps/crossed.toml,
run folder build/signoff/crossed). The follower is extracted, the comparator
and the cdac are schematics with their wire loads. Besides the short benches
of note 17, the run now holds the follower bench and the channel bench, which
carry follower_thd, sink_headroom, enob_corners and reference_error. Their
figures are listed below.

==========================  ===========  ==========  ============  ===========  ==========
Figure (bench)              Limit        ff_low_hot  ss_high_cold  ss_cold_bcs  ff_hot_wcs
==========================  ===========  ==========  ============  ===========  ==========
top_open_ns (phases)        <= 0.9       0.494       0.479         0.809        0.340
loop_ns (loop)              none         1.66        1.62          1.73         1.59
bit_errors (subsar)         0            0           0             0            0
delay_ns (comparator)       <= 0.9       0.436       0.436         withheld     0.288
thd_dbc (follower)          <= -45       -58.7       -48.5         -43.0        -58.0
sink_share (follower)       >= 0.95      0.785       0.794         0.865        0.826
enob_bits (channel)         >= 5.0       6.76        6.45          5.22         6.65
vref_error_mv (channel)     <= 1.5       2.82        1.73          3.82         2.95
amplitude_lsb (channel)     none         60.65       59.92         48.41        60.55
==========================  ===========  ==========  ============  ===========  ==========

Every block works at every crossing. The loop stores the right bit for
residues of plus and minus 3 mV and 30 mV with the next bit untouched, and
the sub-SAR bench counts no bit error over its 192 cases (ten default
decisions at ss_cold_bcs, none elsewhere). The following rows are missed.

* follower_thd reads -43.0 dBc at ss_cold_bcs, below the -44.9 dBc of
  ss_cold. The held amplitude there is 0.263 V against 0.326 to 0.331 V at
  the other crossings, and the output is still 24.8 mV from its settled
  value when the top plates open. The cause is the one of ss_cold, plates
  that keep their previous sample through reset and a track phase that
  ends before the follower has settled (note 22).
* The comparator bench withholds delay_ns at ss_cold_bcs. Its 3 mV cases
  decide in 0.756 to 0.799 ns, but the 0.5 mV case decides 0.92 ns after
  the falling edge and the default pulse stores the n side, as at ss_cold
  (note 18).
* sink_headroom is missed at every crossing. Its lowest figure, 0.785 at
  ff_low_hot, is below the 0.845 of ff_hot. Its cause at the crossings was
  not analysed.
* reference_error is missed at every crossing, with 3.82 mV at ss_cold_bcs.

enob_corners holds at every crossing, with 0.22 bit of margin at
ss_cold_bcs, where the bin-1 image of A against B reads -39.4 dBc. A sine
fit to each sub-SAR's 16 codes of that record gives B an amplitude 2.0 %
above A's. Three edits of the extracted netlist were each run once in copies
of the channel and phases decks. Two of them point at A's switch and its
opening, and the third moved none of the codes at ss_cold_bcs.

* 30 fF and 60 fF added on open_a delay A's opening and raise A's amplitude
  by 0.5 % and 1.1 %. The image then reads -41.0 and -44.0 dBc and ENOB 5.29
  and 5.52 bit. With the plate reset stack of note 22 at ss_cold, 30 fF on
  open_a gives 5.73 bit and an image of -45.3 dBc.
* The extraction holds 18.1 fF between gate_b and open_b, the input and
  output of B's opening inverter, which lie on neighbouring tracks, against
  2.9 fF between gate_a and open_a. With it set to 2.9 fF the phases bench
  opened B 25 ps earlier (0.792 ns worst against 0.809 ns), and the channel
  gave exactly the same codes.
* A's bootstrapped switch gate reaches 1.064 V in hold against B's 1.129 V
  (phases bench at ss_cold_bcs, A's sample at 18 ns and B's at 26 ns), so
  A's switch has less overdrive. In the channel record a sine fit leaves
  0.79 LSB rms on A's codes against 0.34 LSB on B's. With A's two bootstrap
  capacitors at 15.3 um instead of 14 um, the amplitude difference falls to
  1.1 % and the image to -42.3 dBc at ss_cold_bcs (5.26 bit), but ss_cold
  stays at 5.16 bit with 1.9 % and 0.88 LSB rms on A, and tt and ff_hot read
  6.82 and 6.76 bit. A's opening at ss_hot moves by 3 ps and B's, the later
  one, not at all.

A's held value therefore still moves when its plates open at ss_cold_bcs,
and B's does not. A later opening of A alone would eat into top_plate_open
at ss_hot, where the later opening reads 0.876 ns against 0.9 ns, so the
reason why A's held value depends on its opening time must be found first.
None of these edits is in the design.

Each missed row is listed in signoff/pending with its crossing figure.
Nothing was mended, and no crossing became a row of its own, because each
failure is a locked row already open at the locked corners with the same
cause.

The channel bench takes the logic's delay from the supply, so ff_low_hot ran
with the slow corner's 0.800 ns and ss_high_cold with the fast corner's
0.342 ns. Each control is launched a whole period before the latch that
retimes it closes, and both delays are well inside that period. No crossing
was run with the other delay.

After the plate reset of note 29, some benches were run again at the
crossings, each deck a copy of a run folder of the present design with its
corner set by hand and run once in ngspice, in folders outside the
repository that are not kept. The phases bench opened the top plates 0.500,
0.486, 0.818 and 0.345 ns after the sampling edge at ff_low_hot,
ss_high_cold, ss_cold_bcs and ff_hot_wcs, and left the two plates within
0.089, 0.067, 0.431 and 0.059 mV of each other at the end of reset. The
follower bench read -45.6 dBc of THD and 0.862 of sink share at
ss_cold_bcs, and -59.3 dBc and 0.919 at ff_low_hot. The channel at
ss_cold_bcs read 6.36 bit (5.22 before), 50.5 LSB of amplitude and 3.61 mV
of reference error, with A's and B's amplitudes within 0.5 %. follower_thd
therefore holds at ss_cold_bcs with 0.6 dB to spare, and sink_headroom and
reference_error stay missed there. The follower bench was not run at
ss_high_cold and ff_hot_wcs, the channel only at ss_cold_bcs, and the
comparator, loop and sub-SAR benches not at all.

29. Top plates grounded in reset, drawn
=======================================

The reset stack of note 22's fourth attempt is now drawn. Each top plate has
a 10 um device (two 5 um fingers, the plate on the shared middle strip) to a
stack node, and a 10 um device on clk takes that node to ground. The clk
device of each side is shared by A's and B's plate devices of that side, so
the follower carries two new clk devices, not four. The gate of each plate
device is a line of its own sub-SAR, rst_a or rst_b, a NOR of the latched
select (sel_a_n, sel_b_n) and of en_r inverted from the latched en_r_l by an
inverter beside the two NORs. The latches are transparent while clk is low,
so the line settles in the low phase before the reset edge, and the stack
conducts from the rise of clk to its fall in that sub-SAR's reset only. The
NORs and the inverter lie at the left end of row 2, A's plate and clk
devices beside A's switch pair in row 1, and B's plate device beside B's
switch pair in row 2, so that A's switch group moved outwards by 6.12 um and
B's by 3.06 um. The layout script now stops when two nets that share a
track would meet along it.

Each step below was judged with ``signoff sim signoff/channel.toml phases
--corner ss_hot`` on the drawn and extracted follower, where the opening is
latest.

* The first drawing had one clk device per plate and put the six new tracks
  below en_r_l, at the top of the channel. The opening read 0.899 ns
  against 0.876 ns before. With the gates of the four clk devices on an
  unloaded copy of clk (an edit of the extracted netlist) it read 0.890 ns,
  so about 9 ps came from the 40 um of added clk gate. The rest came from
  wiring: the stubs of B's bootstrap devices, which climb from row 2, crossed
  the new tracks, and B's boost nodes went from 29.6 to 35.2 fF.
* With the clk device shared on each side and the new tracks moved down,
  below B's bootstrap tracks, rst_a ran 0.4 um from phi_s_b and added 14 fF
  to it (70.7 to 84.8 fF). phi_s_b starts the opening path, and the opening
  read 0.906 ns.
* With rst_a among the other new tracks, above the select latch's track,
  the opening reads 0.888 ns.
* Plate devices of 5 um left 1.87 mV between the two plates at the end of
  reset at ss_hot, against 0.69 mV with 10 um, so 10 um stays.

The phases bench now also reads each sub-SAR's plates 0.9 ns after the edge
that starts its reset. Without the stack they read up to 350 mV at ss_hot,
the sample before. The difference of the two plates is what the next sample
inherits, and the new row top_plate_reset holds it to a quarter LSB. A
planted fault ties the gate of B's p-side plate device to vss, and the row
reads 346 mV at ss_hot with it.

Grounded plates took away the memory that had hidden two differences
between A and B at the slow corners. In the follower bench at ss_cold B's
held amplitude came out 2.5 % above A's, and in the channel at ss_cold_bcs
3.1 % (vref 0.47 V, before the two mends below). Two causes were found and
mended.

* A's boost nodes lay on a track in the middle of the channel and carried
  44.2 fF of wiring against 30.3 fF on B's, so A's switch gates rose less
  (note 28). They now share phi_s_b's track next to row 1, and carry
  23.1 fF. B/A fell to 1.014 at ss_hot and 1.022 at ss_cold_bcs in the
  channel (vref 0.49 V).
* A's switches opened 26 ps before B's at ss_cold (0.796 against 0.822 ns),
  while the held output was still rising. With 30 fF and 60 fF added on
  open_a (netlist edit) B/A in the follower bench at ss_cold read 1.012 and
  0.998, and the held SNDR 43.4 and 49.2 dB against 37.8 dB, but 60 fF
  made A the later opening at ss_hot (0.898 ns). Two MOS loads of 2/1 um on
  open_a, one at each end of row 1, now delay A's opening by about 23 ps at
  ss_cold: A and B open within 11 ps of each other at every corner (0.817
  to 0.822 ns at ss_cold, 0.877 to 0.888 ns at ss_hot).

B's plates also carried 32.5 fF of wiring against 28.6 fF on A's, because
the stubs of row 2 climb through their via stacks. The DAC's step on B's
plates is then smaller, and B's codes came out 1.2 % larger than A's at tt
(channel, vref 0.48 V, bin-1 image -43.9 dBc, 6.24 bit). With 3.5 fF added
on each of A's plates (netlist edit) B/A read 1.001 and the image -55.7 dBc
(6.61 bit). A's plate tracks now run on 30 um towards the centre and carry
32.6 fF.

The reset raises the held peak in LSB at every corner, since the plate
devices and their wiring add about 10 fF to each plate. At ff_hot, where the
codes already reached 0 before, the channel reads 64.8 LSB at vref 0.47 V
(5.40 bit, codes 0 and 127, drawing with A's boost track moved and without
the two balances) and 63.6 LSB at 0.48 V (5.92 bit), and the drawing before
it 62.3 LSB at 0.49 V (6.56 bit). A higher vref costs the
follower bench's THD at ss_cold, though: -50.1, -42.5 and -44.6 dBc at 0.47,
0.48 and 0.49 V in the same drawing, not in order of vref. In those records
B's amplitude was 2.4 to 3.1 % above A's, and the residue after a sine fit
changes sign once over the record. The cdac's reference switches are NMOS
devices with about 0.6 V of gate drive at ss_cold, which makes them a likely
cause, but they were not simulated apart, and the dependence was not
explained. vref stays at 0.47 V, and the range at ff_hot stays open
(dac-range in signoff/pending). In the present drawing, a copy of the
channel deck at ff_hot with vref set to 0.49 V by hand reads 62.5 LSB and
6.71 bit, but a copy of the follower deck at ss_cold with 0.49 V reads
-44.09 dBc of THD, so a higher vref still costs follower_thd.

The present drawing was run with ``signoff sim signoff/channel.toml phases
--corner C`` (runs build/signoff/v9_phases) and ``signoff sim
signoff/channel.toml follower channel comparator --corner C`` (runs
build/signoff/v9), follower extracted, comparator and cdac on their
schematics, vref 0.47 V.

===================  ==========  ==========  ==========  ==========
Figure               tt          ss_cold     ss_hot      ff_hot
===================  ==========  ==========  ==========  ==========
top_open_ns          0.502       0.822       0.888       0.344
reset_diff_mv        0.078       0.540       0.687       0.059
reset_plate_mv       0.61        5.94        5.92        0.45
thd_dbc              -59.2       -50.6       -50.6       -58.9
held_sndr_db         53.2        47.8        46.5        50.6
sink_share           0.898       0.863       0.893       0.844
enob_bits            6.62        6.16        6.42        5.41
amplitude_lsb        63.3        51.1        56.1        65.1
B/A amplitude        1.003       1.000       1.007       1.005
vref_error_mv        2.49        3.29        6.01        2.29
===================  ==========  ==========  ==========  ==========

Before the reset, the same benches read -58.8, -44.9, -50.2 and -59.1 dBc
of THD and 6.82, 5.16, 5.51 and 6.64 bit (``.ci/run`` on 7b83eb7). The slow
corners gain about a bit, ff_hot loses 1.2 bit to the codes that reach the
ends of the range, and the reference error at ss_hot doubles, because the
grounded plates draw more charge from vref when their bottom plates return
to it. The analog power at tt rises from 2.15 to 2.23 mW. The follower grows
from 22,693 to 26,136 um2. The comparator bench at ss_cold still decides its
0.5 mV case 0.93 ns after the falling edge and withholds its delay.

In ``.ci/run`` on a clean clone of 8126b6e, the commit of this drawing, the
benches above gave the same figures, and model_agreement failed: the model
read 7.132 bit at tt against the channel's 6.624 bit, a gap of 0.508 bit
against 0.5 (0.106 bit before the plate reset). The channel's tt codes now
reach 0, and its ENOB fell by 0.2 bit while the model's rose. Whether the gap
comes from the range was not checked, and the row is listed in
signoff/pending.

30. Model against the channel at typical
========================================

After the plate reset of note 29 the agreement bench read the model at
7.132 bit and the channel at 6.624 bit at tt, a gap of 0.508 bit against
0.5. Its channel run and block runs were repeated
(``signoff sim signoff/channel.toml agreement --corner tt``, run
build/signoff/agr0) and gave the same figures. A copy of the channel deck
that also saves the top plates, both sub-SARs' references and the clock was
run once outside the repository, and it gave the same 32 codes.

A straight-line fit of each sub-SAR's 16 codes to the inputs that the model
samples gives A a gain of 0.8321 and an offset of -4.43 mV and B 0.8365
and -2.75 mV, against the block runs' 0.8296 and -4.58 mV and 0.8297 and
-3.55 mV, but it leaves 2.5 LSB rms, because the channel samples later than
the model does. The saved plates show four differences.

* Each held sample is the input 142.5 ps after the model's sampling edge,
  about where the channel's clock buffer output crosses mid-supply. With
  that delay the code fits leave 0.36 and 0.28 LSB rms.
* The held gains are 0.8311 and 0.8320, 0.18 % and 0.28 % above the block
  runs', and the held offsets -4.50 and -3.56 mV, within 0.08 mV of them.
* vref_a and vref_b sit 1.34 mV below 0.47 V on average at the falling
  edges, which enlarges every code by 0.29 %.
* Of A's and B's 224 decisions, five go against the sign of the residue on
  the plates at their falling edge, on residues of 0.26 to 1.36 mV, and
  each goes to the side on which the earlier bits of that conversion
  switched more weight. A threshold of k (Wn - Wp) / 64, with Wn and Wp
  the weights already switched on each side, separates every decision of A
  for k between 1.55 and 1.81 mV and every decision of B for k above
  0.83 mV.

In a copy of the model the first three together moved its ENOB on this
record from 7.132 to 7.061 bit, and the codes then differed from the
channel's in those five places only. The fourth is not in the model, so it
was added: the decision threshold is the comparator's offset plus
comparator_imbalance times (Wn - Wp) / 64. In copies of the model, values of
1.5 to 5 mV gave 6.73 to 7.07 bit on this record.

The new block run, benches/model_imbalance.sp, presets sub-SAR A's plates to
the follower run's held common mode and lets the sub-SAR decide bits 6 to 4
with the plates floating, once on each side, and bisects bit 3's threshold.
It has the drawn follower holding on the plates, sub-SAR B idle on its own
plates, and the channel's clock buffer and reference switches. Runs of its
earlier forms and of the bench itself (a copy with its common mode and span
set by hand), each once at tt, show how much the conditions matter:

================================================  ===========================
Form of the run (tt)                              bit 3 after 56 of 64 on n
================================================  ===========================
plates held by the preset while bits switch       3.75 to 4.0 mV
the same, 40 fF more on each plate                2.75 to 3.0 mV
the same, 250 fF on the clock                     3.25 to 3.5 mV
floating plates, no follower (0.079 V)            above 4.4 mV
floating plates, drawn follower (the bench)       1.98 mV, -1.97 mV on p
================================================  ===========================

With 2.26 mV from the bench's 10 ns form (2.26 mV again in the present
form, run by hand) the agreement bench reads the model at 6.914 bit
and the gap at 0.290 bit, 0.314 bit with the model's noise (run
build/signoff/agr1, with a 10 ns case; the bench now gives bit 3 a period
for its default pulse). The model bench at tt reads 2.33 to 2.39 mV over the
three mismatch samples and model_sndr 37.8 to 40.6 dB, against 38.3 to
41.5 dB before (``signoff sim signoff/channel.toml model --corner tt``, run
build/signoff/mod2). ``.ci/run`` on 9d24762 gave the same: a lean of
2.255 mV, the model at 6.914 bit and the gap at 0.290 bit.

At ss_cold and ff_hot the run does not stand for the conversion. With a
10 ns case and no check of the lean (``signoff sim signoff/channel.toml
model --corner ss_cold,ff_hot``, run build/signoff/mod1) it failed at
ss_cold, where bit 3 was left to neither side, and read -29.9, -27.2 and
-5.5 mV at ff_hot. Debug copies of the present form at ss_cold and ff_hot,
sample 1, show its p case deciding bit 3 to the n side on residues of
+11 mV and up to +35 mV, which no channel record shows; the cause was not
found. The run now refuses a lean of an LSB or more, so the model bench
withholds its figures where that happens (signoff/pending). In ``.ci/run``
on 9d24762 it refused all three samples at ss_cold (thresholds -3.2 and
+11.2, -5.3 and +8.3, -7.5 and +5.8 mV) and samples 1 and 2 at ff_hot, and
read -2.20, -1.95 and -2.13 mV at ss_hot and -5.47 mV at ff_hot sample 3,
the sign opposite to tt's 2.33 to 2.39 mV. The model takes those, and
model_sndr reads 34.2 to 37.2 dB at ss_hot and 38.9 dB at ff_hot sample 3;
they were not checked against the channel's decisions at those corners. ``make model-linearity``, ``model-sweep`` and ``model-yield``
take sample 1 of every corner and stop where the run refuses. The sampling
delay, the held gains and the reference's droop stay out of the model.

The lean itself is a property of the design. The comparator decides bit 3
up to about 1.9 mV against its residue after bits 6 to 4 went to one side,
about 0.37 LSB, at tt. No circuit was changed for it, and its cause in the
comparator and cdac was not isolated.
