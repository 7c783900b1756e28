Delay-cell study
================

The ring's spread over the corners and its tuning at ss and -40 °C are both set by the delay cell. The
study compares the first cell with three arrangements, all in the ring of commit 60b1b71 (start gates
in front of every stage) with the bank of commit 143d101 (13.5 fF units, leakers). Every arrangement
keeps the specification's cell: two CMOS inverters, a cross-coupled nfet_01v8 in series with a MIM
load capacitor, and a pfet_01v8 on vctrl that sets how that capacitor charges and discharges.

Arrangements
------------

========  ====================================================================================
Name      Cell
========  ====================================================================================
first     The first cell: nfet_01v8 2.45 um and pfet_01v8 4.9 um inverters at L = 0.15 um, an
          18 um MIM in series with the coupling nfet (4.75 um), and a 16.5 um tuning pfet from the
          other half's input to the capacitor's far plate. Frequency falls as vctrl rises.
lvt       The first cell with nfet_01v8_lvt 3.7 um and pfet_01v8_lvt 8.6 um inverters at
          L = 0.35 um, sized for about 480 MHz at tt and band 7 with the first bank.
wide      Low-threshold inverters (2.3 and 5.3 um at L = 0.35 um). The tuning pfet (23 um) takes
          its charge from a feed node, which a finger of each inverter (pfet 5.6 um, nfet 1.4 um at
          L = 0.15 um) drives from the half's own input. The MIM is 15 um.
series    Positive gain. The far plate of a 6 um MIM reaches the half's own input through the
          coupling nfet (2 um, gated by the opposite output) and through the tuning pfet (8 um)
          beside it, so the capacitor acts as a Miller capacitor whose share grows with the pfet's
          current. Inverters nfet_01v8_lvt 2.8 um and pfet_01v8_lvt 6.4 um at L = 0.35 um.
========  ====================================================================================

Results
-------

===========  ============  ==============  ============  ============  =========  ===========  =========  ============  =======  ========  ==========  ===============  ===============
Arrangement  Corner        f at 0.2/1.0 V  Bands 0/7/15  Band 0 ratio  Band (8%)  Rise/fall %  Phase deg  In-phase deg  Ring mW  Stage mA  Through uA  En low, ring uA  En low, rest uA
===========  ============  ==============  ============  ============  =========  ===========  =========  ============  =======  ========  ==========  ===============  ===============
first        ss_n40C_1v62  476/397         421/239/163   1.00          0 (0)      12.2/5.7     0.6        0.0           --       0.21      0           0.00             0.8
first        ss_85C_1v62   457/417         528/297/197   1.26          1 (0)      -5.2/12.4    0.1        1.5           --       0.23      4           0.01             7.4
first        tt_27C_1v80   445/430         756/455/313   1.80          6 (4)      -8.4/10.7    0.1        0.5           2.01     0.37      6           0.00             15.9
first        ff_85C_1v98   370/474         1057/677/477  2.51          15 (12)    -0.9/21.9    0.0        68.7          --       0.57      24          0.84             48.4
first        ff_n40C_1v98  421/441         1045/671/479  2.48          15 (13)    -8.1/11.7    0.0        0.0           --       0.58      10          0.00             31.3
lvt          ss_n40C_1v62  508/457         551/350/250   1.02          2 (0)      7.3/3.0      0.4        0.0           --       0.33      0           0.00             0.8
lvt          ss_85C_1v62   437/421         542/345/242   1.00          2 (0)      -7.1/9.8     0.1        0.4           --       0.30      4           0.06             7.4
lvt          tt_27C_1v80   427/438         777/525/382   1.43          9 (7)      -8.6/10.4    0.1        0.1           2.73     0.51      9           0.03             15.9
lvt          ff_85C_1v98   216/502         952/679/508   1.76          15 (14)    -1.2/57.4    180.0      180.0         --       0.72      31          5.70             48.4
lvt          ff_n40C_1v98  503/547         1084/774/583  2.00          15 (15)    -6.2/13.4    0.0        0.0           --       0.81      16          0.00             31.3
wide         ss_n40C_1v62  557/422         461/271/186   1.00          0 (0)      20.8/8.4     0.5        0.1           --       0.27      5           0.00             0.8
wide         ss_85C_1v62   548/388         484/293/201   1.05          0 (0)      13.2/19.9    0.1        0.0           --       0.29      14          0.05             7.4
wide         tt_27C_1v80   548/381         690/446/317   1.49          6 (4)      16.5/18.5    0.1        0.0           2.52     0.47      30          0.02             15.9
wide         ff_85C_1v98   553/413         899/632/470   1.95          14 (12)    13.7/15.1    0.0        0.0           --       0.72      69          4.39             48.4
wide         ff_n40C_1v98  581/421         978/672/496   2.12          15 (14)    17.1/15.1    0.0        0.0           --       0.73      54          0.00             31.3
series       ss_n40C_1v62  406/439         712/368/237   1.08          4 (2)      -6.0/12.2    9.3        180.0         --       0.26      1           0.00             0.8
series       ss_85C_1v62   360/491         658/343/215   1.00          3 (1)      2.6/21.9     0.7        180.0         --       0.24      4           0.05             7.4
series       tt_27C_1v80   288/504         995/549/355   1.51          9 (7)      4.1/39.3     0.6        180.0         2.12     0.39      7           0.02             15.9
series       ff_85C_1v98   300/584         1153/663/406  1.75          12 (10)    18.9/36.1    0.0        180.0         --       0.54      0           4.36             48.4
series       ff_n40C_1v98  385/605         1504/872/580  2.29          15 (15)    4.3/33.5     0.1        180.0         --       0.63      13          0.00             31.3
===========  ============  ==============  ============  ============  =========  ===========  =========  ============  =======  ========  ==========  ===============  ===============

Each row is one corner with its capacitor corner (ss with cap high, ff with cap low, as the sign-off
defines them). The frequency at 0.2 and 1.0 V is that of the band nearest 480 MHz at a third of the
supply, so the sign of the gain shows on every row. Band 0 ratio is band 0 over the arrangement's
slowest band 0, so its largest entry is the spread. Band (8%) gives the band nearest 480 MHz without
and with 21.8 fF added to every ring node, 8% of the 273 fF that a node carries at mid code. Rise and
fall are the worst of that band and its neighbours. Phase is the worst departure from antiphase over
the last 100 ns of 200 ns runs at 0.2 and 1.0 V on the same three bands. In-phase is the worst
departure between 25 and 35 ns after a start with both outputs of every stage equal, at 0.2 and 1.0 V
on the nearest band. Ring power is at tt and the nearest band. Stage current is the ring's supply
current over three. Through current is the average of the lesser of the tuning pfet's and the coupling
nfet's currents in one half, which flows from the feed or input to vss. The en-low currents are the
ring's and the rest of the circuit's (converters, prescaler, clock buffers), clamp excepted, averaged
from 20 to 30 ns of a transient with en held low. The study's bench feeds the prescaler straight from
vdd, without the supply cut that the analog top puts in front of it, so the rest column is mostly the
stopped prescaler (47.9 uA of the 48.4 uA at ff_85C_1v98, where the converters drew 0.5 uA in a split
run of the same deck). With the kept cell at ff_85C_1v98 and band 8, the
lowest bottom plate of an off bank unit was +0.40 V (bench/study/bank_plate.sp).

The table was made by ``make cell-study`` (bench/study/study.tcl with the decks
bench/study/ring_study.sp, bench/study/ring_inphase.sp and bench/study/bank_plate.sp) at commit
986b25d, at ss_n40C_1v62, ss_85C_1v62, tt_27C_1v80, ff_85C_1v98 and ff_n40C_1v98.

Sizing runs
-----------

Each arrangement was sized by quick runs of the same decks (bands 0, 7 and 15 at a third of the
supply, rise and fall of band 7), made with ``tclsh bench/study/study.tcl -quick -set NAME=VALUE``
on the first bank (19.5 fF units, commit 886cbca). The lvt run and the first two series runs were
made with 4/8 um start gates, the others with the 2/4 um gates that were kept. Rise and fall are the worst over the five corners, and
spread is the ratio of the fastest band 0 to the slowest.

=======  ========================================================  ==========  ========  ======  ======  ======
Name     Sizes that differ from the defaults                       tt band 7   Ring mW   Spread  Rise    Fall
=======  ========================================================  ==========  ========  ======  ======  ======
lvt      inverters 3.7/8.6 um (kept as the row above)              491 MHz     3.03      2.01    -5.7%   4.4%
wide     inverters 3.3/7.6, feed 16/4 lvt, pfet 33, MIM 18         404 MHz     3.74      2.10    13.1%   11.9%
wide     inverters 3.3/7.6, feed 8/2 lvt, pfet 16.5, MIM 12        422 MHz     3.23      2.00    9.0%    6.5%
wide     inverters 3.3/7.6, feed 8/2, pfet 33, MIM 18              456 MHz     3.54      2.03    10.5%   9.4%
wide     inverters 2.2/5.1, feed 8/2, pfet 33, MIM 12              365 MHz     2.76      2.14    12.9%   12.5%
wide     defaults (kept)                                           375 MHz     2.53      2.11    13.3%   9.8%
wide     as kept, inverter nfet 2.0 um at L = 0.15 um              449 MHz     2.86      2.25    11.0%   9.2%
series   inverters 2.18/5.08 um, tuning pfet 4 um, MIM 6 um        394 MHz     1.76      2.77    -4.5%   8.3%
series   as above, nfet_01v8 2.45 and pfet_01v8 4.9 um              505 MHz     2.04      2.84    -5.7%   -0.3%
series   tuning pfet 8 um, MIM 6 um (kept as the row above)        439 MHz     2.12      2.70    -3.1%   14.1%
series   tuning pfet 24 um, MIM 6 um                               375 MHz     2.07      2.33    -1.6%   22.2%
=======  ========================================================  ==========  ========  ======  ======  ======

A negative rise means that the frequency moved the wrong way on that side of mid-scale at some corner.
Before the feed finger had its nfet, the wide arrangement's feed node floated between edges and the
tuning pfet drained it through the coupling nfet; seven runs of that form drew up to 171 uA of through
current a half at ff and are not listed.

Findings
--------

Behind the start gates the first cell loses its tuning. Its tuning pfet draws its charge from the
previous ring node through the gates, so at 0.2 V the frequency is no higher than at mid-scale at four
of the five corners, and at ff_85C_1v98 it is lower than at 1.0 V. An in-phase start there is still
68.7 degrees from antiphase after 25 ns.

The lvt arrangement has the least spread (2.00 times) but the same starved tuning. At ff_85C_1v98 and
0.2 V its ring leaves the differential mode altogether (180 degrees), so it fails the study's first
rule.

The series arrangement is the only one whose frequency rises with vctrl, at every corner. The tuning
pfet conducts into the far plate only while the half's input is above vctrl plus its threshold, which
at tt is 1.05 V at mid-scale and 1.45 V at 1.0 V, both past the crossing. The fall toward 0.2 V is
therefore large (up to 39%) and the rise toward 1.0 V small (2.6 to 4.3% at three corners, -6.0% at
ss_n40C_1v62). Its coupling nfet returns the half's own input to the far plate instead of emptying it
to vss, so nothing tells the two halves apart, and a ring started in phase stays in phase at every
corner. This is the fourth positive-gain form that failed (see the note on the delay cell without
tuning for the other three).

The wide arrangement keeps the differential mode at every corner, within 0.5 degree over 200 ns and
within 0.1 degree 25 ns after an in-phase start, and spreads 2.12 times. Its gain is negative at every
corner. It misses 15% on the fall side at ss_n40C_1v62 (8.4%) and on the rise side at ss_85C_1v62
(13.2%) and ff_85C_1v98 (13.7%). It was kept, as the arrangement with the least spread of those that
hold the differential mode, and is spice/delay_cell.spice from commit 60b1b71 on. Its tuning branch
draws 30 uA a half at tt (69 uA at ff_85C_1v98), the ring takes 2.52 mW at tt on the band nearest
480 MHz, and with en low the ring draws at most 4.4 uA (ff_85C_1v98).

No arrangement meets 15% each way at every corner. The bound of three arrangements is reached, and the
figures still missed are listed as open items with the study as their record.
