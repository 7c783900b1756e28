CI time on the extracted core
=============================

The whole CI at commit 15c5d0e took 43.6 min of wall time and 274 CPU-min on 8 cores,
against the 30 minutes that CI aims at. The file times of the release run at commit
1b0b0f5 give each bench's share of the ninring rows.

==========  =====  ===========
Bench       Runs   Wall, summed
==========  =====  ===========
antiphase   66     112 min
calibration 7      68 min
tuning      6      29 min
model       3      13 min
startup     63     11 min
noise       3      4.5 min
pushing     3      3.1 min
flow        1      2.3 min
idle        3      1.4 min
==========  =====  ===========

Cause
-----

The antiphase and calibration benches take two thirds of the time. Three simulator
settings cost time without adding accuracy:

- ngspice cuts trtol from 7 to 1 for the whole circuit when it holds any XSPICE A device,
  which the closed loops of the calibration and model_loop benches do.
- The tuning bench held a 10 ps step through its 48 runs of 25 ns.
- Every deck used the Sparse 1.3 solver, where ngspice 45 also has KLU.

Comparison runs
---------------

Each comparison ran one deck of the typical corner (or ss_n40C_1v62 at -40 °C for tuning)
by itself, on the extracted core of commit 452818b, with nothing else changed. CPU times
are user seconds while three to five other runs shared the machine.

Closed loop of the calibration bench, tt_27C_1v80:

=========================  =======  ===========  ============  ==========
Setting                    CPU      Time points  Landed band   Frequency
=========================  =======  ===========  ============  ==========
trtol 1, 20 ps, Sparse     465 s    164 k        6             465.2 MHz
trtol 2, 20 ps, KLU        353 s    144 k        6             465.3 MHz
trtol 2, 40 ps, KLU        280 s    99 k         5             487.7 MHz
trtol 3, 5 or 7            --       --           stopped with a time step too small at 1.006 us
=========================  =======  ===========  ============  ==========

trtol 2 gives the landing, frequency, power and vctrl of trtol 1 within 0.01%. With a
40 ps step the typical run lands on band 5 in place of band 6. At tt the count of band 6
sits on the decision threshold, so either band is a correct landing (the ideal band is 5
and the code error is at most one), and the model's loop, which already took 40 ps,
lands on band 5 as well.

Antiphase, tt_27C_1v80, mismatch samples 1 and 3 (sample 3 run in the sign-off's own
compatibility mode, sample 1 without it):

======  ==============  ========  ==============
Step    Sample 1        CPU       Sample 3
======  ==============  ========  ==============
10 ps   0.85°           242 s     --
40 ps   0.88°           87 s      0.51°
50 ps   --              --        0.63°
60 ps   1.06°           65 s      3.37°
80 ps   1.20°           56 s      --
======  ==============  ========  ==============

Sample 1 at 40 ps read the same departure with KLU as with Sparse (98 s). At 60 ps sample 3
read 3.37°, six times its 40 ps figure, so the step stays at 40 ps. Gear integration at 40 to
80 ps took 131 to 139 s a sample, slower than the trapezoidal rule at 40 ps.

Tuning, ss_n40C_1v62 at -40 °C, 48 runs: with KLU a 20 ps step took 127 s against 212 s at
10 ps, and moved no band's frequency by more than 0.03% (rise 17.74% against 17.76%, fall
8.15% against 8.15%).

Fix
---

Every deck takes the KLU solver (``klu`` among the sign-off's spice options). The closed
loops of the calibration and model_loop benches share one deck, run with trtol 2 and a 40 ps
step. The tuning bench takes a 20 ps step. The forced bands
of the calibration bench start from the landed band and its two neighbours, since the search
puts the ideal band within one of the landed band, and the bench still steps outward while a
nearer band may lie beyond.
