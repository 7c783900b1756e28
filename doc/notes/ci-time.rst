CI time on the extracted core
=============================

The whole CI at commit 15c5d0e took 43.6 min of wall time and 274 CPU-min on 8 cores,
against the 30 minutes that CI aims at. The file times of the release run at commit
1b0b0f5 give each bench's share of the ninring rows, summed over its runs while eight
ran at a time.

===========  =====  ============
Bench        Runs   Wall, summed
===========  =====  ============
antiphase    66     112 min
calibration  7      68 min
tuning       6      29 min
model        3      13 min
startup      63     11 min
noise        3      4.5 min
pushing      3      3.1 min
flow         1      2.3 min
idle         3      1.4 min
===========  =====  ============

The planted faults run after the rows, two jobs each. The model fault runs the model bench at
three corners and the bank fault the typical closed loop, so either sets the length of that
stage.

Cause
-----

The antiphase and calibration benches take two thirds of the time, and the extracted ring
has 224 transistors, because every finger of a drawn device extracts as a device of its
own. Four simulator settings cost time without adding accuracy:

- ngspice cuts trtol from 7 to 1 for the whole circuit when it holds any XSPICE A device,
  which the closed loops of the calibration and model_loop benches do.
- The tuning bench held a 10 ps step through its 48 runs of 25 ns.
- Every deck used the Sparse 1.3 solver, where ngspice 45 also has KLU.
- ngspice evaluates every device at every iteration unless bypass is set.

Comparison runs
---------------

Each comparison ran one deck by itself, on the extracted core of commit 452818b, with
nothing else changed. CPU times are user seconds while three to five other runs shared the
machine. Runs without the sign-off's HSPICE compatibility mode are marked.

Closed loop of the calibration bench at tt_27C_1v80, without the compatibility mode:

===========================  =====  ===========  ====  ===================
Setting                      CPU    Time points  Band  Frequency
===========================  =====  ===========  ====  ===================
trtol 1, 20 ps, Sparse       465 s  164 k        6     465.2 MHz
trtol 2, 20 ps, KLU          353 s  144 k        6     465.3 MHz
trtol 2, 40 ps, KLU          280 s  99 k         5     487.7 MHz
trtol 2, 40 ps, KLU, bypass  226 s  --           5     487.6 MHz
trtol 3, 5 or 7, 20 ps       --     --           --    stopped at 1.006 us
===========================  =====  ===========  ====  ===================

trtol 2 gives the landing, frequency, power and vctrl of trtol 1 within 0.01%. From trtol 3
up the run stopped with a time step too small. With a 40 ps step the typical run lands on
band 5 in place of band 6. At tt the count of band 6 sits on the decision threshold, so
either band is a correct landing (the ideal band is 5 and the code error is at most one).
The model's loop, which already took 40 ps, lands on band 5 as well. The model's loop keeps
trtol 1, because at trtol 2 eleven of its 23 runs at ff_85C_1v98 in ``make model-sweep``
stopped with a time step too small at a reference edge, and a minimum breakpoint interval of
1 or 10 ps did not help.

Antiphase, tt_27C_1v80, mismatch samples 1 (without the compatibility mode) and 3:

=================  ========  ===================  ===================
Step               CPU       Sample 1, low/high   Sample 3, low/high
=================  ========  ===================  ===================
10 ps              242 s     0.77° / 0.85°        0.38° / 0.51°
40 ps              87 s      0.87° / 0.88°        0.44° / 0.51°
40 ps, bypass      --        --                   0.44° / 0.51°
50 ps              --        --                   0.63° / 0.58°
60 ps              65 s      1.06° / 0.98°        3.37° / 0.54°
80 ps              56 s      1.08° / 1.20°        --
=================  ========  ===================  ===================

Low and high are the worst departures at 0.2 V and 1.0 V control. Sample 1 at 40 ps read
the same with KLU as with Sparse (98 s). At 60 ps sample 3 read 3.37° at 0.2 V, where the
ring runs fastest, so the step stays at 40 ps. A 60 ps step at 1.0 V alone read 0.70°
against 0.30° at 40 ps at tt and -40 °C, and was not taken. Gear integration at 40 to 80 ps
took 131 to 139 s a sample. Bypass took sample 3 from 95 s to 83 s and moved its figure by
0.004°.

Tuning, ss_n40C_1v62 at -40 °C, 48 runs, without the compatibility mode:

========================  =======  =======  =======  ==========================
Setting                   CPU      Rise     Fall     Band frequencies
========================  =======  =======  =======  ==========================
10 ps, KLU                212 s    17.76%   8.148%   reference
20 ps, KLU                127 s    17.74%   8.155%   within 0.03%
20 ps, KLU, bypass        104 s    17.70%   8.169%   --
========================  =======  =======  =======  ==========================

With bypass, ``signoff sim`` at one corner each read idle_current 8.4475 against 8.4476 uA
(ff_85C_1v98), start_time 1.3997 against 1.4000 ns, start_phase_mismatch 1.580° against
1.581° and pushing 1.9014 against 1.9012 %/% (tt_27C_1v80), and phase_noise -114.196 against
-114.200 dBc/Hz (ff_85C_1v98), each against the release run of commit ef4215e. The CI run of
commit 1f03209 then showed that bypass moves the phase figures at ss_n40C_1v62 further, in
both directions, while at tt and ff they moved by 0.011° at most:

=======================================  ============  ============
Figure at ss_n40C_1v62                   No bypass     Bypass
=======================================  ============  ============
start_time                               2.10 ns       2.07 ns
start_phase                              0.30°         0.51°
start_phase_mismatch, worst of 20        2.24°         2.43°
antiphase_lock, worst of 20              2.23°         2.04°
antiphase_lock_temperature, -40 / 85 °C  0.57 / 0.30°  0.32 / 0.40°
freq_calibrated at -40 °C                448.76 MHz    448.70 MHz
=======================================  ============  ============

A quarter of a degree is about 1.5 ps between the halves at that corner, within the 10° limits by
a wide margin, and of the size that the time step alone moves these figures. Bypass is kept, and
the datasheet takes its figures from the release run, which ran without it.

Fix
---

Every deck takes the KLU solver and device bypass (``klu bypass=1`` among the sign-off's spice
options). The closed loops of the calibration and model_loop benches share one deck with a
40 ps step, and the calibration's transistors run it at trtol 2. The tuning bench takes a
20 ps step. The forced bands of the calibration bench start from the landed band and its two
neighbours, since the search puts the ideal band within one of the landed band, and the bench
still steps outward while a nearer band may lie beyond.

The release run of ``signoff/ninring.toml`` at commit ef4215e, with KLU, trtol 2 and the
new steps but without bypass, took 32 min for its rows and 8.6 min for its faults, while
``make model-sweep`` ran three more simulations beside it for most of the rows.

With bypass as well, ``bash .ci/run`` on a clean clone of commit 1f03209 with an empty HOME
took 29.2 min of wall time and about 178 CPU-min (the machine's user time over the run),
against 43.6 min and 274 CPU-min at commit 15c5d0e. The rows took 20.8 min and the faults
7.6 min, of which the model fault, three model benches on two jobs, is the longest.

===========  =====  ============
Bench        Runs   Wall, summed
===========  =====  ============
antiphase    66     85 min
calibration  7      33 min
tuning       6      13 min
model        3      12 min
startup      63     8.8 min
noise        3      3.7 min
pushing      3      2.5 min
flow         1      2.6 min
idle         3      0.7 min
===========  =====  ============

CI is 0.8 min inside its aim, so a bench that grows by a tenth will take it past 30 minutes
again.
