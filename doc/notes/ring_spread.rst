Ring spread and the fall at ss cold
===================================

The ring of the kept cell (low-threshold inverters, tuning branch fed from its own input finger) runs
at these frequencies at a third of the supply. They come from the tuning bench (``signoff sim
signoff/ninring.toml tuning --corner C``) at commit 986b25d, with the bank's 13.5 fF units.

==============  =======  ========  ========  ========  ==========  =====  =====
Corner          Temp     Band 0    Band 7    Band 15   Ideal band  Rise   Fall
==============  =======  ========  ========  ========  ==========  =====  =====
ss_n40C_1v62    -40 °C   461 MHz   270 MHz   186 MHz   0           20.8%  8.4%
ss_n40C_1v62    85 °C    484 MHz   293 MHz   201 MHz   0           13.2%  19.9%
tt_27C_1v80     -40 °C   702 MHz   447 MHz   318 MHz   6           19.3%  15.2%
tt_27C_1v80     85 °C    677 MHz   444 MHz   317 MHz   5           14.1%  19.5%
ff_85C_1v98     -40 °C   978 MHz   672 MHz   496 MHz   15          17.1%  15.1%
ff_85C_1v98     85 °C    899 MHz   632 MHz   470 MHz   14          13.7%  15.1%
==============  =======  ========  ========  ========  ==========  =====  =====

Rise and fall are the worst of the ideal band and its neighbours, as the tuning rows take them. Band 0
spreads 2.12 times between its slowest (ss_n40C_1v62 at -40 °C) and its fastest entry, against the
frequency plan's 2.1 times. The first cell spread 3.38 times at band 7 and fell only 7.4% at ss cold.

Cause
-----

The tuning pfet conducts only while vctrl is below its source by more than its threshold, which is
0.91 V at ss and -40 °C. At 1.62 V its source reaches 1.62 V, so it is off above 0.71 V and carries
only 13 to 16 uA/um at mid-scale (0.54 V). The fall side at ss cold therefore needs the stage at 0.54 V
to run at least 17.6% faster than with the pfet off, and the kept cell reaches 9%. Where the pfet is
strongest (85 °C) the branch is close to saturation at mid-scale, and the rise toward 0.2 V stays
1 to 2 points short.

The low-threshold inverters are slowest at ss and 85 °C and fastest at ff and -40 °C, the opposite of
the tuning pfet's trend, which brings the band-0 spread to 2.1 times. The ring as a whole is slower
than the first one, because the start gates load every node and the pfet_01v8_lvt needs L = 0.35 um,
so at ss the ideal band is band 0 and no band is left below it.

Bank coverage
-------------

The bank's unit is 13.5 fF (2.45 um), so each code adds x = 0.079 of the code-0 node at tt
(690 MHz at band 0, 446 MHz at band 7, 317 MHz at band 15). With the ring this slow at ss, a larger x
could not lift band 0 there, and a smaller one would leave ff_n40C_1v98 above 480 MHz at band 15. The
delay-cell study forced every band at a third of the supply without and with an extraction allowance
of 21.8 fF on every ring node (8% of the 273 fF that a node carries at mid code), on the kept cell.

==============  =======  ===================  ====================
Corner          Temp     Band, no allowance   Band, 8% allowance
==============  =======  ===================  ====================
ss_n40C_1v62    -40 °C   0 (461 MHz)          0 (396 MHz)
ss_n40C_1v62    85 °C    0 (484 MHz)          0 (420 MHz)
tt_27C_1v80     27 °C    6                    4
ff_85C_1v98     85 °C    14                   12
ff_85C_1v98     -40 °C   15 (496 MHz)         14
==============  =======  ===================  ====================

The ideal band therefore lies between 2 and 15 at tt and ff only. At ss it is band 0, which still runs
within 10% of 480 MHz on the schematic but falls to 396 MHz with the allowance. The bands come from ``make cell-study`` at
commit 986b25d.

Status
------

The delay-cell study (its note gives the table) tried three arrangements beyond the first cell. The
kept one has the least spread of those that keep the differential mode at every corner. The fall at
ss cold (8.4%), the rise at 85 °C (13.2 to 14.1%) and the slow corner's landing at band 0 remain open.
