Drawn ring core
===============

The core ninring_ring (three delay cells, six banks, the enable inverter and the
start devices) is drawn by the Magic script in layout/. Every device is an
instance of the kit's own generator, and the script only places the instances
and draws the wiring at fixed coordinates. ``make gds`` writes the GDS to
build/layout, and ``make layout-png`` redraws doc/layout.png from it.

Floorplan
---------

The core is 187.7 um wide and 82.6 um high (15,495 um²). The three cells sit in
a row, with the enable inverter at the left end. Each cell is two halves
mirrored about the cell's axis, the half that drives n on the left and the
half that drives p on the right. From the bottom, a half contains:

- the nfet row on the bottom vss rail,
- the routing channel,
- the pfet row under the vdd rail, in one n-well that runs the whole row,
- the 18 um load capacitor,
- the bank array,
- the four bank switches under the top vss rail,
- the band lines b0 to b3.

The transistors of a half stand in columns from the cell axis outward: the
inverter, then the coupling nfet under the tuning pfet, then the start device
or its dummy. The coupling and tuning drains meet the load capacitor's bottom
plate on one metal3 line. The output reaches the load capacitor's top plate on
metal4, and the bank's top plates join it from above.

Every ring node runs on its own metal1 track in the channel, 147.9 um long, from
the first cell's transistors to the last cell's. The feedback from the third
cell to the first uses its track like the other nodes, so all six nodes carry
the same wire. The tracks are 0.32 um wide at a 1.0 um pitch, with vctrl, en,
en_b and a vdd and a vss tie alongside.

Bank array
----------

Each node's bank is one array of 7 rows of 5 units (2.97 um, 6.05 by 4.6 um
pitch). The outer ring holds 20 dummy units with both plates on vss. The core
of 3 by 5 units is common-centroid about its middle unit:

=====  ========  ========  ========
Row    Column 1  Column 2  Column 3
=====  ========  ========  ========
5      bit 3     bit 3     bit 3
4      bit 2     bit 3     bit 2
3      bit 1     bit 0     bit 1
2      bit 2     bit 3     bit 2
1      bit 3     bit 3     bit 3
=====  ========  ========  ========

Each bottom plate reaches its switch through a metal2 line along its row and a
metal1 line up the array. The switches are 1, 2, 4 and 8 fingers of 0.915 um
(0.91 um for bit 0).

Taps
----

Every transistor carries the generator's guard ring, a p+ ring for an nfet and
an n+ ring for a pfet. The ring's metal1 side lies under its row's rail. The two
vss rails are joined in metal2 at both ends of the row, and the vdd and vss
ties of the channel are joined to their rails at the same places.

Checks
------

The checks were run on the layout at commit 93906b4, against the committed
netlists of the ring, the delay cell and the bank with their estimated
wire-load capacitors left out, because LVS refuses ideal elements. That
configuration is otherwise the drawn core's configuration.

==============================  ==============================================
Check                           Result
==============================  ==============================================
DRC, Magic full rules           0 errors
DRC, the kit's KLayout deck     0 errors
LVS                             match, 158 devices and 14 ports
Extraction                      capacitance only, 1,093 fF of wiring in all
Startup bench, tt_27C_1v80      met, phase error 6.13°, start 2.05 ns
Startup bench, ss_n40C_1v62     met, phase error 1.50°, start 3.01 ns
Startup bench, ff_85C_1v98      met, phase error 7.98°, start 2.03 ns
==============================  ==============================================

The DRC, LVS and extraction figures come from ``signoff run`` with ``--only
drc,lvs,pex``, and the startup figures from ``signoff sim`` of the startup bench
on the extracted core, one corner each, without mismatch samples.

Wiring capacitance per node
---------------------------

Extracted capacitance of each ring node, in fF, from the same run:

====  =====  =====================  =====================  =====
Node  Total  Load capacitor plate   Bank bottom plates     Other
====  =====  =====================  =====================  =====
p1    95.9   29.5                   20.2                   46.2
n1    97.6   29.5                   20.2                   47.9
p2    97.3   29.5                   20.2                   47.6
n2    97.2   29.5                   20.2                   47.5
p3    97.3   29.5                   20.2                   47.6
n3    97.3   29.5                   20.2                   47.6
====  =====  =====================  =====================  =====

The coupling to a node's own plates is the kit's metal4 over metal3
overlap (84 aF/um²) that Magic counts under each capacitor's top plate, in
addition to the capacitor itself. Each loadn and loadp node carries 46.6 fF.
The effect of these loads on frequency is described in the note on the drawn
core's node load.

Not run
-------

The planted layout fault (a bank unit drawn on bit 3 instead of bit 2) was
shown to fail LVS by one run of the patched script against the same
configuration, but the faults check itself has not been run, nor has the whole
configuration. LVS in the drawn core's own configuration fails until the
wire-load capacitors are taken out of the ring, delay cell and bank netlists.
