Ring bench measurements
=======================

The startup, antiphase, tuning and noise benches measure in ngspice control
blocks. The measurements are kept in bench/lib/ as command files, which each
deck includes inside its control block after setting the input vectors
(``p``, ``n``, ``d``, ``from``, ``until``). tests/test_ring_measures.tcl runs the
same files on waveforms with known answers.

The decks include the project's files as ``$ROOT/...``. signoff replaces
``$ROOT`` itself, and ngspice reads it from the environment, so a deck is run by
hand from the checkout as ``ROOT=$PWD ngspice -b bench/startup.sp``.

Late start voided a mismatch sample
-----------------------------------

In one typical mismatch sample the two halves of the ring did not lock, and
the differential swing beat slowly for the whole run. The start time then fell
at 37.6 ns of a 42 ns run, the phase was measured from there, fewer than two
periods were left, and the run stopped with an error instead of a figure. At
ss_n40C_1v62 a window of 10 ns held too few periods for the same reason.

The phase is now measured from the start or over the last 20 ns, whichever
is longer, and a swing that is still short in the last whole half cycle gives
a start time equal to the end of the run. Such samples now report a start of
about 40 ns and a phase error over 100 degrees, and fail both rows with
figures.

Band frequency lost at the slow corner
--------------------------------------

At ss_n40C_1v62 and -40 C the tuning bench stopped at band 0. The frequency
was counted over as many periods as the first period allowed, but the ring was
still slowing down, and the last rise fell after the end of the run. Each rise
is now sought half a period after the one before, until fewer than one and a
half periods remain.

Results lost between analyses
-----------------------------

The first noise deck printed no figure. A vector made with ``let`` after an
analysis belongs to that analysis's plot, so ``destroy all`` or the next
analysis took the band frequencies and the trip point with it. Every vector
that must outlive a run is now declared before the first analysis, which
places it in the constant plot.

The noise analysis itself then ran nothing, because the ``save`` list of the
transient runs named no noise vector. The deck now calls ``save all`` before
``noise``, and the bias source carries ``ac 1`` so that ngspice accepts it as
the input.

In-phase halves gave no figure
------------------------------

With the planted coupling fault (each coupling nfet gated by its own output),
the two halves of the ring run in phase at ss_n40C_1v62 and stall near mid-rail
at ff_85C_1v98. The start measurement stopped with an error when the
differential swing stopped crossing zero, and the phase measurement did the
same when p or n missed the threshold in a cycle. signoff takes a run with no
value as no catch, so the fault went undetected at both corners.

Such a ring has not started in its differential mode, and that is now a result
rather than a fault of the input. A swing that makes fewer than eight half
cycles after ``from``, or that stops crossing zero before the end of the run,
gives a start equal to ``until``. A pair that misses a threshold crossing in
any cycle gives the full departure of 180 degrees, and a departure larger than
180 degrees (an n edge a whole period late) is held at 180. An error is kept
for input that cannot be measured: a missing vector, a non-finite waveform, or
a window that lies outside the run.

The crossings that can now be missing in a valid run are found by the
measures ``edge``, ``next``, ``p_rise``, ``p_fall``, ``p_next``, ``n_rise`` and
``n_fall``. These must be listed in the bench's ``may_fail``, because signoff
otherwise voids a run in which a failed measure is used by other lines.

The fault now gives these figures on the startup bench (signoff sim on a patched
copy, no mismatch samples).

=============  ========  =====
Corner         start_ns  phase
=============  ========  =====
tt_27C_1v80    34.1      180
ss_n40C_1v62   39.9      180
ff_85C_1v98    39.9      180
=============  ========  =====

The unpatched bench gives the same figures as before the change: 2.06 ns and
7.98 degrees at tt_27C_1v80, 2.46 ns and 2.02 degrees at ss_n40C_1v62, and
2.17 ns and 3.96 degrees at ff_85C_1v98.

A full peak was taken as a start
--------------------------------

The start rule judged only the peak of each half cycle, so a steady oscillation of a few tens of
millivolts, or two in-phase halves whose edges are skewed (their difference is a train of narrow
full-height pulses), passed the start check. With the measurement as it was before commit 97ac661, the
unit case of a steady 50 mV sine started at 1.30 ns, and in-phase halves of 1.8 V skewed by 100 ps
started at 1.04 ns.

The measurement now also takes the held swing, the mean of ``|d|`` over the last four half cycles, and
gives a start equal to ``until`` when it lies below ``least_swing``. A sine of amplitude A holds 2A/π.
The startup bench sets ``least_swing`` to a quarter of the supply and prints the least held swing of the
three stages as ``held_swing_v``. A missing, non-finite or non-positive ``least_swing`` is an input error.

Figures from the startup bench (signoff sim, no mismatch samples, commit 97ac661), with the planted
coupling fault applied to a copy:

=============  ===============  ======================  ==================  ========================
Corner         start_ns         held swing              start_ns, fault     held swing, fault
=============  ===============  ======================  ==================  ========================
tt_27C_1v80    2.06             1.19 V                  39.9                0.32 V
ss_n40C_1v62   2.46             1.19 V                  40.0                none (no half cycles)
ff_85C_1v98    2.17             1.13 V                  39.9                0.2 mV
=============  ===============  ======================  ==================  ========================

The unpatched start times and phases are unchanged, and the 20 mismatch samples at tt_27C_1v80 give
the same figures as before (start 1.62 to 2.12 ns, phase 7.12 to 9.50 degrees, held swing 1.18 to
1.19 V). With the fault, the beating swing at tt_27C_1v80 is now refused by the floor instead of
starting at 34.1 ns.
