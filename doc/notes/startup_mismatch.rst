Start-up over 100 mismatch samples
==================================

``make startup-mismatch`` runs the startup bench with 100 mismatch samples at each of
tt_27C_1v80, ss_n40C_1v62 and ff_85C_1v98, on the extracted core of commit 452818b
(inverters nfet_01v8_lvt 3.1 um and pfet_01v8_lvt 7.2 um at L = 0.35 um). The CI run
takes 20 samples a corner. The 7° design goal for the phase over mismatch is met at
every corner, and no sample failed.

============  ================  ================  ==================  ==================
Corner        Start, fastest    Start, slowest    Phase error, best   Phase error, worst
============  ================  ================  ==================  ==================
tt_27C_1v80   1.38 ns           1.41 ns           0.42°               1.58°
ss_n40C_1v62  2.06 ns           2.12 ns           0.46°               2.25°
ff_85C_1v98   1.05 ns           1.07 ns           0.40°               1.56°
============  ================  ================  ==================  ==================

The worst phase error over 100 samples (2.25° at ss_n40C_1v62) is below the 3.04° that
20 samples gave on the schematic at commit 6461cfb, whose inverters had 0.74 times the
gate area of the kept ones.
