Drawn ring core
===============

The core ninring_ring (three delay cells, six banks, the enable inverter and the
start devices) is drawn by the Magic script in layout/. Every device is an
instance of the kit's own generator, and the script only places the instances
and draws the wiring. ``make gds`` writes the GDS to build/layout, and ``make
layout-png`` redraws doc/layout.png from it. Every size is a variable at the top
of the script.

Floorplan
---------

The core is 99.5 um wide and 140.7 um high (13,994 um²). The transistors of all
three cells stand in one strip across the middle, about 42 um long and 22 um
high, with the enable inverter at its left end. The load capacitors and banks of
the p nodes lie above the strip and those of the n nodes below it, so each ring
node stays short and the MIM arrays keep clear of the transistors.

Each cell is two halves mirrored about the strip's centre line, which carries the
vss rail. The half above the line drives p and the half below drives n. From the
centre line outward, a half contains:

- the nfet row,
- the channel, with one track for each of the half's three ring nodes,
- the pfet row, with vctrl on metal3 along its rail side,
- the vdd rail.

The transistors of a half stand in three columns: the start device or its dummy,
then the coupling nfet under the tuning pfet, then the inverter. The coupling
nfet is drawn as four fingers so that every nfet has the same height. The
coupling drain meets the tuning pfet's drain strap on metal3, and the pair goes
on to the load capacitor's bottom plate on metal4.

A ring node runs on its track in its driver's half. It reaches the coupling gate
of the other half and the next cell's inverter gates on metal4 across the centre
line. In the first cell the crossing reaches the tuning pfet's source instead,
because the last stage is crossed into the first. The two mirrored crossings of
a column stand side by side. The feedback nodes p3 and n3 have the tracks next to
the nfet rows, where their longer crossings are shortest. en and en_b share the
feedback node's slot to the left of the first cell.

Every node's track is stretched to the length of the feedback node's track
(33.3 um), and the middle cell's tracks by a further 3.5 um, so that every ring
node extracts alike.

Load capacitors and banks
-------------------------

The three load capacitors of each side stand in a row at a 21.2 um pitch next to
the vdd rail. Each node rises on metal4 into its load capacitor's top contact,
leaves it at the far end, and steps 0.75 um sideways into its bank between two
dummy units.

Each node's bank is one array of 7 rows of 5 units (2.97 um, 6.05 by 4.6 um
pitch). The outer ring holds 20 dummy units with both plates on vss. The core of
3 by 5 units is common-centroid about its middle unit, row 1 being nearest the
strip:

=====  ========  ========  ========
Row    Column 1  Column 2  Column 3
=====  ========  ========  ========
5      bit 3     bit 3     bit 3
4      bit 2     bit 3     bit 2
3      bit 1     bit 0     bit 1
2      bit 2     bit 3     bit 2
1      bit 3     bit 3     bit 3
=====  ========  ========  ========

The top plates are joined by one metal4 line under the core and one along each
core column. Each bottom plate reaches its switch through a metal2 line along
its row and a metal1 line up the array. The switches stand beyond the array with
1, 2, 4 and 8 fingers of 0.915 um (0.91 um for bit 0). The outer banks face the
middle one.

Every MIM top contact is the narrowest strip that the generator draws, on the
plate's west edge for the bank units and in the middle for the load capacitors.
Magic counts metal4 over metal3 under a top plate as capacitance in parallel
with the capacitor, so a full contact would add 7% to each unit and 4.5% to
each load capacitor. The ring transistors carry finger metal only at the end
where their strap lands, which keeps the coupling between neighbouring fingers
low.

Taps
----

Every transistor carries the generator's guard ring, a p+ ring for an nfet and
an n+ ring for a pfet. The ring's metal1 side lies under its row's rail, and the
two nfet rows share the centre rail. The vdd rails are joined at the right end of
the strip, and the centre rail is joined to the switch rails at both edges of
the core.

Checks
------

The checks were run on the layout at commit dfbda85, against the netlists of
the ring, the delay cell and the bank committed at a93a889 with their estimated
wire-load capacitors left out, because LVS refuses ideal elements. That
configuration is otherwise the drawn core's configuration. The startup bench in
it is the committed one with its bottom-plate probes renamed to the flat names
of the extracted netlist (see Not run).

==============================  ==============================================
Check                           Result
==============================  ==============================================
DRC, Magic full rules           0 errors
DRC, the kit's KLayout deck     0 errors, one thread
LVS                             match, 158 devices and 14 ports
Extraction                      capacitance only, 726 fF of wiring in all
Startup bench, tt_27C_1v80      met, phase error 7.64°, start 2.22 ns
Startup bench, ss_n40C_1v62     met, phase error 1.98°, start 2.64 ns
Startup bench, ff_85C_1v98      met, phase error 9.01°, start 1.78 ns
==============================  ==============================================

The DRC, LVS and extraction figures come from ``signoff run`` with ``--only
drc,lvs,pex``, and the startup figures from ``signoff sim`` of the startup bench
on the extracted core, one corner each, without mismatch samples. On the
schematic with its wire loads the same bench gives 7.98°, 2.02° and 3.96°.

Capacitance per node
--------------------

Extracted capacitance of each ring node, in fF, from the same run. Wiring is
everything except the node's own MIM plates. The plate columns are the metal4
over metal3 that Magic counts under the node's own top plates.

====  ======  ===========  ==========  =====
Node  Wiring  Bank plates  Load plate  Total
====  ======  ===========  ==========  =====
p1    23.91   9.34         3.14        36.39
n1    23.92   9.34         3.14        36.40
p2    23.64   9.13         3.35        36.12
n2    23.44   9.13         3.36        35.93
p3    24.18   9.34         3.17        36.68
n3    23.93   9.34         3.17        36.43
====  ======  ===========  ==========  =====

About 5.4 fF of each node's wiring lies inside the generated transistors
(finger strips beside their neighbours and gate contacts beside the guard
rings). Each loadn and loadp node carries 17.1 to 18.0 fF. The effect on
frequency is described in the note on the drawn core's node load.

Not run
-------

The planted layout fault (a bank unit drawn on bit 3 instead of bit 2) was shown
to fail LVS by one run of the patched script against the same configuration, but
the faults check itself has not been run, nor has the whole configuration. LVS in
the drawn core's own configuration fails until the wire-load capacitors are taken
out of the ring, delay cell and bank netlists. The committed startup bench probes
the bottom plates as xring.xbank_p1.bot0, which exists only in the schematic's
hierarchy. The extracted netlist names the same node xring.xbank_p1_bot0, so the
drawn core's row gives no value with the committed bench.
