Node load of the drawn core
===========================

The frequency plan leaves about 8% of a 215 fF mid-code node, 17 fF, for what
extraction adds to each ring node. The schematic estimates the wiring of every
net of the core in its wire-load capacitors.

Cause
-----

The first draw (commit 93906b4, on the netlists of 945bd35) put the six halves in
one row, each with its load capacitor and bank above it. It extracted at about
97 fF on each ring node and 46.6 fF on each loadn and loadp node. Of the 97 fF,
49.7 fF was the metal4 over metal3 that Magic counts under the node's own top
plates (29.5 fF at the load capacitor and 20.2 fF at the bank), because every top
contact covered its whole plate. The other 47 fF was wiring. Each node ran on a
metal1 track 147.9 um long, which gave about 13 fF to the substrate and about
9 fF to each neighbouring track.

Fix
---

The transistors now stand in one short strip, with each cell's halves mirrored
about the strip's centre line and the MIM arrays above and below it. The MIM top
contacts are narrow strips, the ring transistors carry finger metal only where
their straps land, and the channel holds only the input and node tracks. The
floorplan is described in the note on the drawn ring core. It was drawn for three
successive sets of netlists:

===========  ==========  ============  ============  ============
Per ring     93906b4     dfbda85       43c393a       d92e0e9
node (fF)    (945bd35)   (a93a889)     (60b1b71)     (143d101)
===========  ==========  ============  ============  ============
Wiring       47          23.4 to 24.2  16.4 to 17.1  19.9 to 20.6
Own plates   49.7        12.3 to 12.5  11.9 to 12.2  11.5 to 11.7
Total        95.9 to     35.9 to 36.7  28.2 to 29.2  31.4 to 32.3
             97.6
===========  ==========  ============  ============  ============

The netlists of 60b1b71 take the start devices and the next cell's gates off the
ring nodes, which brought the wiring within the 17 fF of the frequency plan. Those
of 143d101 add a leaking pfet from each node to each of its bank's bottom plates,
and the path to the four leakers adds about 3.5 fF to each node.

The startup bench at tt_27C_1v80, band 8 and vctrl at one third of the supply
was run by hand from the decks that ``signoff sim`` wrote, with the period of p3
measured after the start. The schematic figures use the same netlists with their
estimated wire loads. Frequencies are in MHz.

===========  =======================  =========  =========
Netlists     Layout                   Schematic  Extracted
===========  =======================  =========  =========
945bd35      first draw, 93906b4      447.8      346.2
a93a889      dfbda85                  447.8      405.4
60b1b71      43c393a                  353.6      304.1
143d101      d92e0e9                  423.5      349.0
===========  =======================  =========  =========

The netlists of 945bd35 and a93a889 are the same for the ring, the delay cell and
the bank. The first draw ran 22.7% below its schematic and the current core runs
17.6% below its own.

What remains
------------

The other nets of the cell and the bank now account for most of the difference.
On the netlists of 143d101, each was raised on the schematic, alone, from its
estimate to about its extracted value, at the same corner and band:

==============================================  =========  ======
Net, estimate to extracted                      MHz        Change
==============================================  =========  ======
None                                            423.5
Input nets, 1 to 16 fF                          384.3      −9.3%
Ring nodes, 12 fF more                          402.8      −4.9%
Bottom plates, to their extracted values        406.6      −4.0%
loadn and loadp, 6.3 to 16 fF                   408.6      −3.5%
==============================================  =========  ======

An input net carries the gates of the inverter and the feed inverter, the hold
devices, the outer fingers of its input gate and, in the second and third cells,
a crossing of the centre line. Most of its 14 to 16 fF is the metal of those
devices and of their ties across the channel, not track length. The loadn and
loadp nets carry about 5.5 fF of bottom plate over the substrate before any
wiring, by the kit's metal3 area and fringe coefficients. The bottom plates reach
their switches beyond the array through a metal1 line up the array, which also
takes the leaker's source.

A draw without the generators' guard rings, tried on the netlists of a93a889
without its taps, gained only 1.8 fF per node before taps and was not kept.
