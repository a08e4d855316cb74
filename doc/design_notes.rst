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

* ``tran 5p`` without a maximum step made ngspice cap every step at 5 ps.
* XSPICE lowers trtol from 7 to 1 for the whole circuit as soon as an A device
  is present, which tightened the truncation error test sevenfold.
* The operating point failed through gmin and source stepping for about 86 s
  before falling back to a transient start.

The bench now runs ``tran 100p 286n 0 50p uic`` after ``set xtrtol=7``, with
``reltol=1e-3 abstol=1e-10 chgtol=1e-13`` on that deck alone. The first run
with those settings took 6 min 16 s at tt (schematic, with a first cut of the
comparator). About 10 ms of every Newton iteration is spent loading about 700
PSP devices, so the device count of the boundary cells and the arrays is what
sets the run time from here.

2. Held decision set the next bit
=================================

In the first whole-channel run, a comparator whose decision outputs fell about
0.3 ns after the rising clock edge was still high when the pointer moved 150 ps
after that edge. The held decision then set the next bit's latch, and the codes
ran to strings of ones (ENOB 1.9 bit at tt, schematic). This is the hazard of
finding R1 seen from the pointer side. The decision outputs are gated with the
evaluation phase inside the comparator, so they fall within tens of
picoseconds of the clock edge, well before any pointer can move.
