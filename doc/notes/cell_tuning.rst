Delay cell without tuning
=========================

The first delay cell placed the tuning pfet in parallel with the coupling nfet, between outn and a 53 fF
load capacitor to vss. At tt_27C_1v80 and band 8 the ring ran at 377, 378 and 374 MHz for vctrl of 0.2,
0.6 and 1.0 V.

Cause
-----

The pfet's on-resistance times the load was far below a half period, so the load was fully charged in
every cycle at any vctrl. A weaker pfet does not help much, because a pfet whose gate is on vctrl conducts
only while one of its terminals is above vctrl plus its threshold. At tt that is 0.95 to 1.75 V over the control
range, above the 0.9 V crossing that sets the stage delay. A pfet wide enough to connect the load before
the crossing ties loadn to outn, which removes the coupling between the halves and lets the ring run in
its in-phase mode.

The arrangements below were run on the ring with its six banks, start devices and converter inputs, as
scratch copies of the cell that were not kept.

============================================================  ====  ======================  ============================================================
Arrangement                                                   Band  f at 0.2/0.6/1.0 V      Result
============================================================  ====  ======================  ============================================================
pfet across the coupling nfet, 0.42 to 10 um                  8     308/348/344 MHz (best)  fall only below 0.6 V, in-phase or up to 28 deg off at 0.2 V
pfet from vdd precharging the load node                       8     387/354/353 MHz         bistable, in-phase mode at 0.2 V
series capacitor, its lower plate clamped by the pfet to vss  8     333/336/335 MHz         clamp acts above the crossing
series capacitor, pfet from vdd to its lower plate            8     369/335/304 MHz         10% each way for 1 mW of extra supply
series capacitor, pfet from the other half's input            4     532/448/357 MHz         kept
============================================================  ====  ======================  ============================================================

Fix
---

The load capacitor now sits in series between each output and its coupling nfet, whose source is on
vss. The tuning pfet takes its source from the input of the other half (inn for the outn side). That
input is high while outn is high and the coupling nfet is off, so the charge that the pfet puts on the
lower plate reaches outn through the capacitor as a feed-forward pull-up, and no DC path runs from the
pfet to vss. When the opposite output rises, the coupling nfet empties the lower plate and pulls outn
down through the capacitor. Frequency falls as vctrl rises.

The cell of commit 945bd35 gives these figures at tt_27C_1v80 (bench/blocks/ring.sp by hand, forced
bands, vctrl through 50 ohm, ring power alone).

=====  ==========  ==========  ==========  ======  ======
Band   f at 0.2 V  f at 0.6 V  f at 1.0 V  Rise    Fall
=====  ==========  ==========  ==========  ======  ======
6      621 MHz     522 MHz     412 MHz     19.0%   21.0%
7      570 MHz     482 MHz     382 MHz     18.3%   20.7%
8      526 MHz     448 MHz     356 MHz     17.4%   20.6%
=====  ==========  ==========  ==========  ======  ======

Ring power at band 7 and 0.6 V is 2.36 mW, and the outputs of every stage are within 0.8 degrees of
antiphase at all three control voltages. Started with both halves in phase, the ring moves to its
differential mode within 25 ns at tt (-40 °C, band 0), at ss_n40C_1v62 (band 0) and at ff_85C_1v98
(band 8), where the first cell stayed in phase.

Tuning branch fed from its own finger
-------------------------------------

The start gates that now sit in front of every stage (see the note on the ring at rest with en low)
put a resistance between a ring node and the next stage's input. The series-capacitor cell took its
tuning charge from the other half's input, which is that ring node, and behind the gates its tuning
collapsed (336/376/338 MHz at 0.2/0.6/1.0 V, tt_27C_1v80, band 7).

The kept cell keeps the series capacitor and the coupling nfet, but its tuning pfet takes its source
from a feed node driven by a finger of each inverter (pfet 5.6 um, nfet 1.4 um) from the half's own
input. The feed node rises when the half's input falls, as the other half's input does, so the branch
works as before, and the gates carry only gate charge. The feed and the coupling nfet conduct together
for part of each edge, so the branch draws 30 uA a half at tt and mid-scale (the study's through
current). The frequency still falls as vctrl rises. Its figures are in the notes on the delay-cell
study and on the ring spread.
