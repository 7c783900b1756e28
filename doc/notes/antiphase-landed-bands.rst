Antiphase on the landed bands
=============================

The antiphase bench (bench/antiphase.sp) runs the ring for 200 ns after enable at vctrl of 0.2 V and
1.0 V and judges the worst departure of any stage from 180 degrees over the last 50 ns. It first finds
the ideal band, the code whose frequency at a third of the supply is nearest 480 MHz, by successive
approximation over forced codes (25 ns runs, frequency from 10 ns on). Frequency falls with code, so the
last kept trial and the one above it hold the nearest, and at most five short runs are needed. The
bench then runs the ideal band and both of its neighbours.

The ideal band is used rather than the band that the search lands on, because the search is not in this
deck and lands on the ideal band or a neighbour (search_code). The three bands therefore hold every band
the search can land on. When it lands on a neighbour, that band's far neighbour is not run.

Band 8 alone missed the first ring's failure
--------------------------------------------

The first bench ran band 8 only, while the search lands near band 1 at ss -40 °C and on band 15 at
ff 85 °C. On the first ring (commit 97ac661, signoff sim) the new bench finds band 15 at ff_85C_1v98 and
gives 12.3 degrees there at 0.2 V, and 10.8 to 16.3 degrees over the 20 mismatch samples, all above
the 10 degree limit. Band 8 had given at most 5.9 degrees over the same samples.

=============  ============  ==========  ============  ================
Corner         Temperature   Ideal band  Nominal       20 samples
=============  ============  ==========  ============  ================
ss_n40C_1v62   -40 °C        1           0.91 deg      not run
ss_n40C_1v62   85 °C         3           0.39 deg      not run
ff_85C_1v98    -40 °C        14          0.26 deg      not run
ff_85C_1v98    85 °C         15          12.3 deg      10.8 to 16.3 deg
=============  ============  ==========  ============  ================

Time step
---------

Six 200 ns runs for each of 20 samples cost about 45 CPU-min a corner with a 10 ps step. The bench
uses a 40 ps step, which was compared on band 8 at 0.2 V (scratch copies of the first bench with the
step changed, not kept):

================================  ======================  ======================  ======================
Run                               10 ps                   20 ps                   40 ps
================================  ======================  ======================  ======================
tt_27C_1v80, nominal              0.094 deg, 22.9 s       0.123 deg, 14.7 s       0.179 deg, 9.5 s
ff_85C_1v98, mismatch sample 15   5.94 deg, 31.7 s        6.07 deg, 18.6 s        6.18 deg, 10.7 s
================================  ======================  ======================  ======================

The coarser step reads 0.1 to 0.25 degrees high, against a 10 degree limit.

Rows and their time
-------------------

antiphase_lock runs 20 mismatch samples at each corner's own temperature. antiphase_lock_temperature
runs the bench without mismatch at -40 and 85 °C at every corner, so the other end of the temperature
range is covered. Twenty samples at both ends would double the bench's time, and on the reworked ring the
nominal runs at the other end stay below the worst sample at every corner.

On the reworked ring (signoff sim, tt and ss at commit a3fb1c5, ff at commit 2c11ce8, which also
resized the bank):

=============  ==============  ====================  =====================  ================
Corner         20 samples      -40 °C, nominal       85 °C, nominal         CPU for the bench
=============  ==============  ====================  =====================  ================
tt_27C_1v80    0.57 to 1.72    0.29 (band 4)         0.37 (band 3)          22.7 min
ss_n40C_1v62   0.64 to 2.51    0.66 (band 0)         0.59 (band 0)          15.9 min
ff_85C_1v98    0.39 to 1.47    0.21 (band 15)        0.52 (band 14)         23.9 min
=============  ==============  ====================  =====================  ================

Figures are in degrees, and the CPU time is that of all 22 runs at the corner. One run of the bench
takes 43 to 65 s of CPU, of which each 200 ns run is about 9 to 11 s. At ss_n40C_1v62 the ideal band is
band 0, so only bands 0 and 1 are run.
