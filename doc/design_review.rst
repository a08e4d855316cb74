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
could show it. The last column names the test or run that covers each fault, or says
plainly that nothing covers it yet.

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
       slack rows are not built yet.
   * - R2
     - At tt, a full-scale tone near its zero crossing: with the sinks off at
       the sample edge, sel_a/sel_b set the sampling instant, and 30 ps of skew
       gives a -45 dBc spur.
     - medium
     - The input switch's edge is the one sampling instant. The sinks stay on,
       and a delayed copy of phi_s made inside the follower opens the top-plate
       switch about 0.5 ns later.
     - ``make follower-skew`` (top-plate edge moved by 20 ps). The channel run
       with 30 ps of sel_a/sel_b skew is not built yet.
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
       both sub-SARs (vref_error_mv). The long ramp run for code density is not
       built yet.
   * - R5
     - The agreement row compared a model carrying 0.3 LSB rms of noise with
       silent transistors, which alone costs 0.44 to 0.53 bit.
     - high
     - enob_gap_bits is computed with the model's noise off, and the gap with
       noise is printed as a note.
     - Not covered yet: the model and the agreement bench are not built.
   * - R6
     - Over three fixed seeds at every corner, 2.5 mV of comparator sigma gives
       a 6% risk that the A-B offset difference takes the model SNDR under
       34 dB.
     - medium
     - The comparator's offset sigma target is 2.0 mV, and the larger input
       pair's capacitance is counted in k.
     - The offset bench (comparator_offset, 50 samples): 3.38 mV at tt
       (``signoff run``, schematic), inside the 4.0 mV row but above the
       2.0 mV target, so the risk stands until the model shows the A-B
       difference. ``make offset-yield`` runs 300 samples. The model's
       known-answer test is not built yet.
   * - R7
     - The clock alone of 40 flip-flops at 500 MHz is 0.95 mW at typical, so
       the logic was under-budgeted, and a synthesised netlist reads about
       0.33 mW low.
     - low
     - The logic is budgeted at 1.2 mW.
     - The channel bench adds OpenSTA's report_power on the synthesised netlist
       with the run's activity. It lacks the clock tree until the routed flow
       exists, so it reads low.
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
       by a row of the project's configuration. The SDC constraint on the
       enables and sel_a/sel_b waits for the flow, which is not built yet.
   * - C2
     - A residue too small for the comparator to resolve before clk rises sets
       no bit latch, so the bit reads 0 while its capacitor stays unswitched,
       and the code can be off by up to 32 LSB.
     - high
     - Not fixed yet. The intended fix forces a default decision at the edge
       that ends each evaluation, so that the stored bit always matches the
       capacitor that moved.
     - Seen in the whole-channel run at ss_cold (schematic): evaluations with
       residues of 5 to 7 mV stayed undecided and one conversion read 0 where
       about 13 was due. Listed in ``signoff/pending``; the sub-SAR bench
       case with a near-zero input comes with the fix.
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
       5.64 to 6.32 bit. The hold timing of the reads waits for the flow,
       which is not built yet.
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
       cleared. ``make loop`` at ss_hot and ss_cold. The minimum delay on
       the pointers waits for the flow's SDC, which is not built yet.
