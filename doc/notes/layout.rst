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

The core is 93.7 um wide and 146.1 um high (13,690 um²). The transistors of all
three cells stand in one strip across the middle, 59.8 um long and 26.8 um high,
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
node's track is stretched to the longest one.

Load capacitors and banks
-------------------------

Each cell has its load capacitors directly above and below it. Each node rises on
metal4 into its load capacitor's top contact, leaves it at the far end, and steps
2.65 um sideways into its bank between two dummy units.

Each node's bank is one array of 7 rows of 5 units (2.6 um, 5.65 by 4.2 um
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
0.75, 1.5, 3.0 and 6.0 um wide, as 1, 1, 2 and 4 fingers, and the leakers 0.42,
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

The drawn core's configuration (signoff/ring.toml) was run whole with ``signoff
run`` at commit 1e0ce5a, the second draw of the re-sizing on the extracted core. The
table and the capacitances below are from that draw. The kept draw of commit 452818b
has wider inverters and tuning devices and the same floorplan, and its configuration
passes ``signoff run --release`` at commit d415ebb; its per-net capacitances were not
tabulated again.

==============================  ==============================================
Check                           Result
==============================  ==============================================
DRC, Magic full rules           0 errors
DRC, the kit's KLayout deck     0 errors, one thread
LVS                             match, 154 devices once merged, 14 ports
Extraction                      capacitance only, 966 fF of wiring in all
Startup bench, three corners    met, phase error 0.60° worst (ff_85C_1v98)
Planted layout fault            caught by LVS
==============================  ==============================================

The startup bench ran without mismatch samples in that configuration. Its
mismatch runs belong to the whole circuit's configuration.

Capacitance per net
-------------------

Extracted capacitance of each net of the core, in fF, from the same netlist. A
ring node's figure includes the metal4 over metal3 that Magic counts under its
own top plates.

==================================  ==============
Net                                 Extracted (fF)
==================================  ==============
p1, n1, p2, n2, p3, n3              33.5 to 34.5
in1p, in1n                          16.4 to 16.6
in2p, in2n, in3p, in3n              17.9 to 18.4
feedn, feedp                        6.0
loadn, loadp                        16.6 to 17.0
bank bottom plate, bit 0            8.0
bank bottom plate, bit 1            9.2
bank bottom plate, bit 2            14.0
bank bottom plate, bit 3            21.1
==================================  ==============

About 3.5 fF of each node's wiring is the path to its four leakers. The first
cell's inputs are lighter because its input gates stand in the same half as the
inputs that they drive. Both halves of a cell carry the same load. The effect of
these loads on frequency is described in the notes on the drawn core's node load
and on sizing on the extracted core.
