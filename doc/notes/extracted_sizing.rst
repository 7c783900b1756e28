Sizing on the extracted core
============================

Cause
-----

The drawn core of commit 4f0c126 ran 17% below its schematic, and its band law
gave x = 0.066 where the schematic gave 0.078. At ss_n40C_1v62 band 0 reached only
353 MHz at a third of the supply, so no band could bring the slow corner within
10% of 480 MHz, while band 15 at ff_n40C_1v98 (419 MHz) left three bands unused.
The extracted netlist shows where the node load sits:

==========================================  ===========
Net of the extracted core, commit 4f0c126    Capacitance
==========================================  ===========
ring node (p1 to n3)                         32 fF
input net behind the input gate              14 to 16 fF
loadn and loadp                              16 fF
bank bottom plate, bits 0 to 3               7.7, 8.8, 13.4, 20.0 fF
==========================================  ===========

An off unit is in series with its bottom plate, so the off bank alone adds about
39 fF to a ring node at code 0. Most of each bottom-plate net is the metal1 line
that runs up the array to the switch, and the common-centroid placement of bit 3
makes it the longest.

Sizing runs
-----------

Each run below took the extracted netlist of commit 4f0c126 and scaled the widths
(with their junction areas) of one group of devices by the factor shown, or set the
side of the MIM units and of the load capacitor, with the wiring left as drawn. It
was then run through ``tclsh bench/study/study.tcl -quick wide`` with the scaled
netlist in place of spice/ring.spice: bands 0, 7 and 15 at a third of the supply,
and rise and fall on band 7. The drawn rows are the core as redrawn and extracted
by ``signoff extract``. Drawn 2 is commit 1e0ce5a, drawn 1 differed from it only
in its units and their switches, and drawn 4 is the kept core (commit 452818b).
Drawn 1 and 3 were not committed. A drawn core ran 2 to 4% below the scaled netlist of the same sizes, because its taller rows and
wider devices carry more wiring.

========  ==========================================================  ===================  ===================  ===================  =============  ========
Run       Change from commit 4f0c126                                  ss_n40C_1v62 0/7/15  tt_27C_1v80 0/7/15   ff_n40C_1v98 0/7/15  Worst rise/fall Ring mW
========  ==========================================================  ===================  ===================  ===================  =============  ========
base      none                                                        353/222/158          544/370/273          764/549/419          11.5/11.1      2.36
a         load capacitor 11 um                                        362/229/164          552/374/273          781/561/427          9.0/10.6       2.33
b         load 11 um, units 3.2 um, inverters x1.25                   413/220/147          609/353/237          861/536/375          7.1/8.9        2.72
c         load 9 um, tuning and coupling x0.7, units 3.2 um           383/192/124          576/310/200          822/479/322          7.4/9.0        2.18
d         inverters x1.5, units 3.0 um                                451/261/179          654/415/293          919/617/451          7.3/7.7        3.06
e         inverters, feed, tuning, coupling x1.4, load 17 um, units   400/234/163          606/389/277          850/578/426          11.0/10.3      3.24
          3.0 um
f         inverters x1.4, input gates x0.5, units 3.0 um              344/213/151          510/340/248          713/500/377          6.0/7.8        2.53
g         inverters x1.3, input gates x2, units 3.0 um                451/248/166          658/400/276          928/598/427          10.3/9.0       3.01
h         inverters x1.5, input gates x1.6, units 3.2 um              490/262/173          704/417/283          990/623/439          8.5/7.8        3.28
i         inverters, feed, tuning, coupling x1.3, input gates x2,     425/240/163          640/397/276          902/594/428          12.8/10.5      3.25
          units 3.0 um
j         as i, input gates x2.5, units 2.7 um                        428/262/185          641/429/311          905/638/479          12.9/10.5      3.29
k         as j, inverters x1.2, input gates x3                        398/244/171          602/402/291          850/599/449          14.4/11.2      3.15
l         as j, all x1.4, load 16 um                                  444/276/195          664/450/329          937/667/505          13.0/10.3      3.55
m         inverters x1.3, input gates x2, units 2.6 um                453/278/195          662/444/323          934/660/497          9.9/8.9        2.99
n         as m, feed, tuning, coupling x1.15                          439/273/193          652/441/323          920/656/496          11.1/9.7       3.12
o         as n, inverters x1.35                                       452/282/200          667/453/332          941/673/510          10.6/9.4       3.20
drawn 1   as i with units 2.8 um, drawn                               411/249/174          621/407/293          875/607/453          12.3/10.4      3.24
drawn 2   as i with units 2.6 um, drawn                               417/264/189          629/431/318          887/641/490          12.1/10.4      3.24
drawn 3   inverters x1.4, feed, tuning, coupling x1.1, input gates    457/287/204          670/457/337          944/679/517          9.8/8.9        3.21
          x2, units 2.6 um, drawn
drawn 4   as drawn 3, inverters x1.35 (kept)                          447/280/199          658/448/329          928/665/506          10.2/9.1       3.15
========  ==========================================================  ===================  ===================  ===================  =============  ========

Worst rise and fall are over the five corners of the study (ss_n40C_1v62,
ss_85C_1v62, tt_27C_1v80, ff_85C_1v98 and ff_n40C_1v98) on band 7. Ring power is
at tt_27C_1v80 on band 7.

Findings
--------

The ring's own load, not the bank, sets the slow corner. A smaller load capacitor
(run a) gains almost nothing at band 0 and costs tuning, because its far plate
already follows the feed. Wider inverters gain speed for power at a falling rate,
and narrower input gates lose more speed than their junctions save (run f),
because their resistance sits in series with the next stage's gates. Scaling the
tuning branch with the inverters (runs e, i and j) keeps the tuning of the first
draw at the cost of some speed.

Every run that lifts band 0 at ss_n40C_1v62 past 432 MHz within 3.3 mW of ring
power loses tuning against the first draw, because the inverters then carry more
of each node's charge and the load capacitor less.
Drawn 2 kept the tuning branch in step with the inverters and reached only 417 MHz
there (418.5 MHz after calibration, signoff sim calibration at commit 1e0ce5a).
The kept core (drawn 4) takes inverters 1.35 times as wide as at commit 4f0c126,
feed fingers, coupling nfets and tuning pfets 1.1 times, input gates twice and
2.6 um bank units. Band 0 at ss_n40C_1v62 rises from 353 to 447 MHz and band 15
at ff_n40C_1v98 is 506 MHz, so both extremes land within 10% of 480 MHz with
3.5% and 4.2% to spare, and the band-0 spread is 2.08 times. After calibration
the slow corner runs at 448.6 MHz at -40 °C and 461.1 MHz at 85 °C on band 0
(signoff sim calibration at commit 452818b). The tuning on band 7
falls to 10.2% on the rise side (ff_85C_1v98) and 9.1% on the fall side
(ss_n40C_1v62), against 11.5% and 11.1% for the first draw. The next step in the
inverters (run l) would take the ring to 3.55 mW, and the whole IP with the
search logic past its 4 mW line.

The 2.8 um units of drawn 1 failed Magic's met3.3c at every dummy join of the
banks: with their margin the bottom plates are over 3 um wide, which makes them
large metal3, and the 1 um join lines between them are then too close to the
plates' edges. The 2.6 um units keep the plates under that width and are clean.
