Bottom plates of off bank units
===============================

An off bank unit's bottom plate is joined to the ring node by the MIM and to vss only by the off
switch, so it follows the node's swing. At ff_85C_1v98 and band 8, with the 13.5 fF units of commit
143d101 but no leakers, the plates of the three off groups fell to -0.42 V on every cycle at 0.2 V and
at 1.0 V of control. The switch's drain junction and its channel, whose gate is at 0 V, then conduct,
so the off unit's weight depends on a forward-biased junction that moves with temperature.

Cause
-----

Nothing sets the plate's DC level but the switch. While the node is high the off switch leaks the
plate toward vss, and while the node is low the plate dives until the junction returns that charge.
The plate therefore settles with its lowest point at the junction's knee.

Fix
---

Each group has a leaker, a pfet_01v8_lvt held off with its gate on vdd, between the node and the
plate, and as wide as the group's weight (0.42 um for one unit). Its leakage outruns the switch's, so
the plate rides above the node's low level. With the leakers the lowest plate at ff_85C_1v98 and band 8
is given at the foot of the study table in the note on the delay-cell study. A leaker adds only its
junction and overlap capacitance to the plate, and band 0 at tt_27C_1v80 ran at 691 MHz with the
leakers against 716 MHz without them.

Attempts
--------

============================================  ===================  ======================
Bottom-plate device                           Lowest plate, ff 85  Band 0 at tt
============================================  ===================  ======================
none                                          -0.42 V              716 MHz
pfet 0.42/2 um, gate on the bit               +0.43 V              633 MHz
pfet 0.42/20 um, gate on the bit              +1.00 V              372 MHz
switches three times wider at L = 0.5 um      -0.38 V              661 MHz
leaker, pfet_01v8_lvt held off (kept)         +0.40 V              691 MHz
============================================  ===================  ======================

A pfet keeper gated by the bit is on while the unit is off, so its channel and gate capacitance load
the plate and make the off unit partly visible. Longer switches leak less but add drain capacitance
and still let the junction set the lowest point. These runs were scratch copies of spice/cap_bank.spice
in the study deck's ring (bench/study/ring_study.sp, quick at tt_27C_1v80) and in a scratch deck that
printed the plates at ff_85C_1v98, with the kept cell of commit 60b1b71. They were not kept.
