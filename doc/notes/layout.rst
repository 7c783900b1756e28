Drawn ring core
===============

The core ninring_ring (three delay cells, six banks with their leakers, the input
gates, the hold devices and the enable inverter) is drawn by the Magic script in layout/. Every
device is an instance of the kit's own generator, and the script only places the
instances and draws the wiring. ``make gds`` writes the GDS to build/layout, and
``make layout-png`` redraws doc/layout.png from it. Every size is a variable at
the top of the script.

Floorplan
---------

The core is 92.5 um wide and 140.2 um high (12,967 um²). The transistors of all
three cells stand in one strip across the middle, 59.8 um long and 24.3 um high,
with the enable inverter at its left end and the cells at an 18.83 um pitch. The
load capacitors and banks of the p nodes lie above the strip and those of the n
nodes below it.

Each cell is two halves mirrored about the strip's centre line, which carries the
vss rail. The half above the line drives p and the half below drives n. From the
centre line outward, a half contains:

- the nfet row,
- the channel, with the half's input track and one track for each of its three
  ring nodes,
- the pfet row, with vctrl on metal3 along its rail side,
- the vdd rail.

The transistors of a half stand in five columns:

==========  ============================  ============================
Column      nfet                          pfet
==========  ============================  ============================
Branch      coupling, 3 fingers           tuning, 8 fingers
Feed        feed inverter                 feed inverter
Inverter    inverter                      inverter
Hold        hold device or its dummy      hold device or its dummy
Gate        input gate                    input gate
==========  ============================  ============================

The coupling drain meets the tuning pfet's drain strap on metal3 and goes on to
the load capacitor's bottom plate on metal4. The feed inverter's drain runs along
the pfet row to the tuning pfet's source strap.

A ring node runs on its track in its driver's half. It reaches the coupling gate
of the other half on metal4 across the centre line, and the input gate of the
next cell in its own half. Each input gate carries its ring node on its middle
fingers and its input net on the outer ones, both strapped towards the channel.
In the second and third cells the input gate drives the other half's input, which
crosses the centre line on metal4. In the first cell the input gate drives its
own half's input, because the last stage is crossed into the first. The mirrored
crossings of a column stand side by side. en and en_b use the middle cell's track
slot inside the first cell. The gates of the input gates that are always on are
tied across the channel to the guard ring of the device opposite.

The column order makes the three nodes span about the same length, and every
node's track is stretched to the longest one (32.0 um).

Load capacitors and banks
-------------------------

Each cell has its load capacitors directly above and below it. Each node rises on
metal4 into its load capacitor's top contact, leaves it at the far end, and steps
2.65 um sideways into its bank between two dummy units.

Each node's bank is one array of 7 rows of 5 units (2.45 um, 5.5 by 4.05 um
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
its row and a metal1 line up the array. Above the array stand the leakers, which
hang from their own vdd rail with their drains towards the array, and beyond
them the switches, which hang from the vss rail. Each bit's line runs up past
the left side of its leaker and takes the leaker's source on the way. The node
reaches the leaker drains through a gap in the top dummy row. The switches are
0.65, 1.3, 2.6 and 5.2 um wide, as 1, 1, 2 and 4 fingers, and the leakers 0.42,
0.84 and 1.68 um single fingers and two fingers of 1.68 um. The outer banks face
the middle one.

Every MIM top contact is the narrowest strip that the generator draws, on the
plate's west edge for the bank units and in the middle for the load capacitors.
Magic counts metal4 over metal3 under a top plate as capacitance in parallel
with the capacitor, so a full contact would add 7% to each unit and about 5% to
each load capacitor. Ring transistors with fingers of 1 um or more carry finger
metal only at the end where their strap lands, which keeps the coupling between
neighbouring fingers low.

Taps
----

Every transistor carries the generator's guard ring, a p+ ring for an nfet and
an n+ ring for a pfet. The ring's metal1 side lies under its row's rail, and the
two nfet rows share the centre rail. The vdd rails are joined at the right end of
the strip and to the leakers' rails at the right edge of the core, and the centre
rail is joined to the switch rails at both edges.

Checks
------

The checks were run on the layout at commit d92e0e9, against the netlists of the
ring, the delay cell and the bank committed at 143d101 with their estimated
wire-load capacitors left out, because LVS refuses ideal elements. That
configuration is otherwise the drawn core's configuration. The startup bench in
it is the committed one with its bottom-plate probes renamed to the flat names
of the extracted netlist (see Not run).

==============================  ==============================================
Check                           Result
==============================  ==============================================
DRC, Magic full rules           0 errors
DRC, the kit's KLayout deck     0 errors, one thread
LVS                             match, 206 devices and 14 ports
Extraction                      capacitance only, 897 fF of wiring in all
Startup bench, tt_27C_1v80      met, phase error 0.25°, start 1.65 ns
Startup bench, ss_n40C_1v62     met, phase error 0.18°, start 2.55 ns
Startup bench, ff_85C_1v98      met, phase error 0.68°, start 1.22 ns
==============================  ==============================================

The DRC, LVS and extraction figures come from ``signoff run`` with ``--only
drc,lvs,pex``, and the startup figures from ``signoff sim`` of the startup bench
on the extracted core, one corner each, without mismatch samples. On the
schematic with its wire loads the same bench gives 0.23°, 0.31° and 0.81°.

Capacitance per node
--------------------

Extracted capacitance of each ring node, in fF, from the same run. Wiring is
everything except the node's own MIM plates. The plate columns are the metal4
over metal3 that Magic counts under the node's own top plates.

====  ======  ===========  ==========  =====
Node  Wiring  Bank plates  Load plate  Total
====  ======  ===========  ==========  =====
p1    20.63   8.91         2.76        32.29
n1    20.59   8.91         2.77        32.27
p2    19.93   8.72         2.76        31.42
n2    19.97   8.72         2.77        31.47
p3    20.05   8.91         2.79        31.75
n3    20.13   8.91         2.80        31.84
====  ======  ===========  ==========  =====

About 3.5 fF of each node's wiring is the path to its four leakers. The same
strip without them (commit 43c393a, netlists of 60b1b71) gave 16.4 to 17.1 fF.
About 2.4 fF lies inside the generated transistors of the cell (the inverter's
and the input gate's fingers beside their neighbours, and the coupling gate's
contacts beside its guard ring), from the generated cells extracted alone. The
other nets of a cell carry:

==================================  =============  ================
Net                                 Estimate (fF)  Extracted (fF)
==================================  =============  ================
in1p, in1n                          1              14.2 to 14.3
in2p, in2n, in3p, in3n              1              15.5 to 16.1
feedn, feedp                        1              5.1 to 5.2
loadn, loadp                        6.3            15.7 to 16.1
==================================  =============  ================

Each bank's bottom plates carry:

=====  ==============  =================
Bit    Estimate (fF)   Extracted (fF)
=====  ==============  =================
0      1.5             7.1
1      3               7.8
2      6               11.3
3      12              15.2
=====  ==============  =================

The first cell's inputs are lighter because its input gates stand in the same
half as the inputs that they drive. Both halves of a cell carry the same load.
The effect on frequency is described in the note on the drawn core's node load.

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
