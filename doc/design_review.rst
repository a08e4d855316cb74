.. ==============================================================================
.. design_review.rst  --  faults found in the plan and what covers them
.. ==============================================================================

=============
Design review
=============

1. Scope
========

The plan of the channel was reviewed before design work began, by reading and
hand calculation with the kit's models and Liberty. No simulation was part of
the review. Each fault below was shown with a failing case, the plan was fixed,
and no limit of the specification was eased. A second reading of the plan added
cases C1 to C4, each of which was then checked by the shortest simulation that
could show it. The first cut of the channel was then reviewed by reading its
netlists, benches and notes, with short block runs, which reopened C2 and added
R8 to R14. The last column names the test or run that covers each fault, or
says plainly that nothing covers it yet.

2. Findings
===========

The findings are listed in the table below with their severity and fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_hot with a 3 mV residue, a comparator clocked and read through
       standard cells has 0.3 ns left to decide, and a late decision captures
       the previous bit.
     - high
     - The comparator clock is a transistor gate of clk and en inside the
       macro. Each decision sets a set-only latch in the cdac driver of the bit
       that a one-hot pointer selects, and the logic reads the seven latches
       once per conversion.
     - ``make loop`` (one-bit loop at ss_hot and ss_cold, residues of plus and
       minus 3 mV and 30 mV): the right bit is stored in all four cases at
       both corners (schematic). The channel bench at ss_hot. The flow's
       slack rows time the read with the comparator's 0.9 ns plus 0.5 ns of
       latch as an input delay and are met (``.ci/run``).
   * - R2
     - At tt, a full-scale tone near its zero crossing: with the sinks off at
       the sample edge, sel_a/sel_b set the sampling instant, and 30 ps of skew
       gives a -45 dBc spur.
     - medium
     - The input switch's edge is the one sampling instant. The sinks stay on,
       and a delayed copy of phi_s made inside the follower opens the top-plate
       switch about 0.5 ns later.
     - ``make follower-skew`` (top-plate edge moved by 20 ps). ``make
       channel-skew`` runs the channel with A's top-plate opening 29 ps after
       B's: the bin-1 spur reads -48.7 dBc against -49.5 dBc without the
       skew, and the skew moves at most 3 of 32 codes by one LSB. The -55 dBc
       target is missed without skew too, because of a 0.7 % gain mismatch
       between A and B (design notes, note 24), and stays listed.
   * - R3
     - At ss_cold and the negative full-scale peak, the follower output is
       near 0.08 V and a strong-inversion sink drops into triode, which
       compresses the peak and gives -50 to -43.6 dBc of THD.
     - medium
     - The sink is sized for weak inversion at ss_cold, and vref is set for a
       follower gain of about 0.9 (0.47 V).
     - The follower bench at every corner (follower_thd, sink_share,
       vout_min_v). The comparator bench's low common mode of 0.08 V.
   * - R4
     - A's reset draws about 0.2 pC from the reference while B settles before
       its fourth decision, which leaves about 0.5 LSB on the switched
       difference.
     - medium
     - vref_a and vref_b are separate nets, each with its own cap_cmim
       decoupling behind a triode MOS from the vref pin.
     - The channel bench prints the worst vref error at the comparator edges of
       both sub-SARs (vref_error_mv), missed at every corner and listed.
       ``make model-linearity`` runs a 32,768-point ramp on the model, with
       DNL and INL under 0.04 LSB and the code density within 0.03 LSB
       around plus and minus 3/4 of full scale, but the model has no
       reference droop, so it cannot show this fault.
   * - R5
     - The agreement row compared a model carrying 0.3 LSB rms of noise with
       silent transistors, which alone costs 0.44 to 0.53 bit.
     - high
     - enob_gap_bits is computed with the model's noise off, and the gap with
       noise is printed as a note.
     - The agreement bench (model_agreement): 0.290 bit with the model's
       noise off, 0.314 bit with it on, at tt (``.ci/run`` on 9d24762), with the comparator's lean towards the switched
       side in the model (design notes, note 30). The model's own tests
       (tests/model.test) show that 0.3 LSB rms of noise costs 0.50 to
       0.55 bit, against 0.53 bit from 10 log10(1 + 12 x 0.09) / 6.02.
   * - R6
     - Over three fixed seeds at every corner, 2.5 mV of comparator sigma gives
       a 6% risk that the A-B offset difference takes the model SNDR under
       34 dB.
     - medium
     - The comparator's offset sigma target is 2.0 mV, and the larger input
       pair's capacitance is counted in k.
     - The offset bench (comparator_offset, 50 samples): 3.16 mV at tt
       (``.ci/run``, schematic), inside the 4.0 mV row but above the 2.0 mV
       target. The model bench (model_sndr, three samples at every corner)
       prints the A-B difference: at ff_hot sample 2 it is 11.3 mV and the
       SNDR 33.0 dB, so the risk is met and the row is listed. ``make
       model-yield`` passes 289 of 300 drawn offset pairs at tt (sigma
       3.16 mV, Gaussian draws on the model, not transistor samples). ``make
       offset-yield`` (300 transistor samples) was not run. The known-answer
       test of 37.0 dB is in tests/spectrum.test.
   * - R7
     - The clock alone of 40 flip-flops at 500 MHz is 0.95 mW at typical, so
       the logic was under-budgeted, and a synthesised netlist reads about
       0.33 mW low.
     - low
     - The logic is budgeted at 1.2 mW.
     - The channel bench adds report_power on the routed database at the
       typical Liberty, with its clock tree, parasitics and the run's
       activity. The logic reads 1.43 mW at tt (``.ci/run``), about 0.44 mW
       of it the clock network, against 0.98 mW from the synthesised netlist,
       so it is over its 1.2 mW budget (design notes, note 20).
   * - C1
     - At the slow corner, phi_s taken from the logic through its clock tree,
       buffer and delay cell opens the top-plate switch near 3.45 ns, after
       the comparator has started at 3.0 ns, so the follower refills the MSB
       subtraction.
     - high
     - phi_r and phi_s are made inside the follower by transistor gates of clk
       with enables launched half a period earlier, so the top-plate edge
       follows the clock pin and not the logic's delays.
     - The follower bench prints top_open_ns, the time from the sampling edge
       to the opening of the top-plate switch, held to 0.9 ns at every corner
       by a row of the project's configuration. The SDC gives the enables
       and sel_a/sel_b output delays from their latches' setup and hold, met
       by the flow bench at the slow and fast Liberty (``.ci/run``).
   * - C2
     - A residue too small for the comparator to resolve before clk rises sets
       no bit latch, so the bit reads 0 while its capacitor stays unswitched,
       and the code can be off by up to 32 LSB.
     - high
     - A pulse of at most 0.1 ns at the rising edge that ends an evaluation
       sets the n side of the pointed bit when neither side is set, before the
       pointer moves, so the stored bit always matches the capacitor that
       moved (see R11 for the exclusion that this needs).
     - The sub-SAR bench (row subsar_bit_errors, at most 0 at every corner)
       and the channel bench at ss_cold. Figures in the results table of
       the README.
   * - C3
     - Reading all seven decisions at the rising edge that starts the next
       period 0 leaves the last decision no setup time at the slow corners,
       and that edge also launches the clear of the bit latches.
     - high
     - Bits 6 to 1 are read at the falling edge that starts the last
       evaluation. The last decision is read from the comparator's held output
       at the rising edge that starts period 1, while that comparator stays
       disabled. Neither read shares an edge with the clear.
     - The channel bench: before the fix, the last bit read 0 in nearly every
       code at ss_cold and ss_hot (schematic); after it, ss_hot rose from
       5.64 to 6.32 bit. The flow's SDC times the reads as input delays of
       0.3 to 1.4 ns from the falling edge, with a multicycle of 2 on the
       held decisions, and the flow bench meets setup and hold at the slow
       and fast Liberty.
   * - C4
     - A comparator whose SR latch sets the bit latches still holds the last
       decision when the pointer moves, so the next bit's latch is set before
       its own evaluation.
     - high
     - The bit latches are set by the comparator's raw decision outputs, which
       clk pulls low within about 0.1 ns of its rising edge, before a pointer
       can move. The SR latch only holds the last decision for the read.
     - The comparator bench prints clear_ns, the time from the rising clock
       edge to the decision output falling, and fails a decision that is not
       cleared. ``make loop`` at ss_hot and ss_cold. The flow's SDC gives
       the pointers a hold of 0.135 ns at ff_hot (interface bench), met by
       the flow bench at the fast Liberty.
   * - R8
     - At ss_cold and the common mode that occurs there, the comparator
       decided 3 mV in 0.836 ns, and the wiring of a common-centroid layout
       adds about 0.1 ns, so the extracted comparator would miss 0.9 ns.
     - high
     - The decision outputs come one gate after the detector that keeps dp and
       dn apart, and the widened enable inverter opens the tail at the clock
       edge. The schematic is held to 0.75 ns at every corner.
     - comparator_delay at every corner, and the comparator bench's 0.5 mV
       case, which checks the bit latch it sets. Not covered extracted yet:
       the channel still simulates the comparator's schematic, because the
       drawn comparator decides nothing in time at ss_cold and ss_hot
       (layout-comparator in signoff/pending).
   * - R9
     - Through the stock flow at 2.0 ns the logic missed setup by 0.229 ns on
       36 endpoints at the slow corner, because its clock tree, clock-to-output
       delay and boundary buffer consume a half period, and the comparator
       enable reached the tail during the MSB evaluation.
     - high
     - Every control passes an own latch inside the leaf cell that uses it,
       clocked from the macro's clk, so the logic has a whole period to reach
       it. The channel bench takes the routed logic's longest
       clock-pin-to-port delay of a control port (0.800, 0.509 and 0.342 ns
       at the slow, typical and fast Liberty, ``make flow-delays``).
     - The flow bench (logic_setup_slack, logic_hold_slack,
       logic_route_violations): the logic routed through the stock flow with
       an SDC whose output delays are the control latches' setup and hold
       from the interface benches, 0.230 and 0.468 ns of setup slack and
       0.230 and 0.073 ns of hold slack at the slow and fast Liberty, and no
       route violation (``.ci/run``). The
       channel bench at every corner with the routed delays.
   * - R10
     - The comparator bench judged every corner at 0.45 V of common mode,
       which the follower never holds at ss_cold, and never tried above it at
       ff_hot.
     - medium
     - The bench's high end at each corner is the held top-plate common mode
       of a follower run in the same deck plus 20 mV. The low end stays
       0.08 V, and the figure at 0.45 V is printed as a note
       (delay_045_ns).
     - comparator_delay at every corner.
   * - R11
     - At ss_cold a residue of +0.15 mV decides 20 ps after clk rises, while
       the default decision sets the n side, so both MSB capacitors move and
       the code is off by 32.
     - high
     - The two sides of each bit exclude each other through a series device
       in each set stack, off once the other side is set, and the default
       pulse passes the n side only while the p side is not set.
     - The sub-SAR bench steps the residue at bits 6 and 3 from 0.05 mV to
       about 1 mV in 0.02 mV steps on both signs (row subsar_bit_errors).
   * - R12
     - Control latches transparent while clk is low let the comparator enable
       reach the tail during the MSB evaluation at the slow corner, and let the
       comparator evaluate into track after its last decision.
     - high
     - Controls that act while clk is low (comparator enables, pointers,
       clears, en_s) pass latches transparent while clk is high, and those that
       act while clk is high (en_r, sel_a, sel_b) pass latches transparent
       while clk is low. The logic launches each a whole period ahead, on an
       edge of the same sense. The pointer latches take a delayed clk, so the
       pointer moves after the decision outputs fall and the default pulse
       ends.
     - The default_pulse bench at every corner (pointer margin) and the
       interface bench at ss_cold and ff_hot (setup and hold). The channel
       bench at every corner.
   * - R13
     - Twenty-two kit latch cells and a default circuit on every bit would take
       the whole-channel deck to about 1,450 devices and CI past 30 minutes.
     - medium
     - Own latches of eight devices inside the leaf cells, and a limit of 12
       minutes on one thread for the extracted whole-channel run at its slowest
       corner.
     - The run times in the design notes.
   * - R14
     - With the routed logic at 1.0 to 1.2 mW and 22 kit latches, the channel
       reaches 2.32 to 2.66 mW against the 2.5 mW row.
     - medium
     - The budget starts from the measured 1.10 mW of the analog core, the
       latches are own small latches, and the logic's share comes from the
       routed database once the flow is built.
     - channel_power at tt, with the logic's share from the routed database.
       The row is missed at 3.58 mW, 2.15 mW analog and 1.43 mW logic, and
       is listed in signoff/pending. Three attempts at the analog part saved
       0.02 mW, 0.16 mW and 2 uW, and the second broke an operating point,
       so none is in the design (design notes, note 20).
   * - R15
     - enob_corners, comparator_offset and follower_thd were reported met
       from the comparator's schematic, 0.3 V of common mode and idle DACs.
     - medium
     - Each status names its case, and the rows stay open.
     - Nothing yet (design notes, note 27).
