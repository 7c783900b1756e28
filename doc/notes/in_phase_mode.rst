In-phase mode of the ring
=========================

The ring can oscillate with both halves in phase as well as in its differential mode. With the first
cell (inverters 1.5/3.0 um, coupling nfet and tuning pfet of 1.0 um, 53 fF load capacitor) the in-phase mode
was stable. At tt and -40 °C a forced band 0 ran in phase at 1.20 GHz with 21% duty at clk_out, while band 8
from the same start ran differentially. These were forced-band runs of ninring_vco with vctrl held at
0.6 V through 1 kohm and en at 2 ns, on the first cell at commit 6fb8167. That scratch deck was not kept. In the closed-loop calibration at tt_27C_1v80, temp=-40 (signoff sim, commit 6fb8167) the ring
fell into the in-phase mode during the early trials and stayed there. The search then landed on band 6 at
474 MHz instead of 444 MHz, and the duty row read 33%.

Cause
-----

The coupling nfet and its load capacitor are the only link between the halves. The capacitor loads the
two modes differently, but neither is unstable, so whichever mode a bank switch or the start leaves
behind persists.

Fix
---

The series-capacitor cell (see the note on the delay cell without tuning) replaced the first cell.
Started with both halves in phase, its ring reaches its differential mode within 25 ns at tt (-40 °C, band
0), at ss_n40C_1v62 (band 0) and at ff_85C_1v98 (band 8). In the closed-loop calibration the duty row now
reads 49.5 to 50.1% at every corner and temperature end (signoff run, commit 4d180bd).

A weak cross-coupled inverter pair (0.42/0.84 um) between outp and outn of the first cell also removed the
in-phase mode at band 0 and -40 °C (1.00 GHz, 50.5% duty, same scratch deck). It was not kept, because the new cell does not
need it and the pair would add crowbar current and load every node.

Kept cell
---------

The delay-cell study starts every arrangement with both outputs of every stage equal and measures the
departure from antiphase between 25 and 35 ns, at 0.2 and 1.0 V on the band nearest 480 MHz
(bench/study/ring_inphase.sp). The kept cell was within 0.1 degree at all five study corners. The
positive-gain arrangement of the study stayed in its in-phase mode at every corner, and the first cell
behind the start gates kept 68.7 degrees at ff_85C_1v98.
