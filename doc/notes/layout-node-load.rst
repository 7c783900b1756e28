Node load of the drawn core
===========================

The schematic gives each ring node 9 fF of estimated wiring (4 fF in the ring,
3 fF in the cell and 2 fF in the bank) and each loadn and loadp node 8 fF. The
frequency plan leaves about 8% of a 215 fF mid-code node, 17 fF, for what
extraction adds to each ring node.

Cause
-----

The first draw (commit 93906b4) put the six halves in one row, each with its
load capacitor and bank above it. It extracted at about 97 fF on each ring node
and 46.6 fF on each loadn and loadp node. Of the 97 fF, 49.7 fF was the metal4
over metal3 that Magic counts under the node's own top plates (29.5 fF at the
load capacitor and 20.2 fF at the bank), because every top contact covered its
whole plate. The other 47 fF was wiring. Each node ran on a metal1 track 147.9 um
long, which gave about 13 fF to the substrate and about 9 fF to each
neighbouring track.

Fix
---

The transistors now stand in one strip of 42 um, with each cell's halves
mirrored about the strip's centre line and the MIM arrays above and below it, so
a node's track is 33.3 um long. The MIM top contacts are narrow strips, the ring
transistors carry finger metal only where their straps land, and the channel
holds only the three node tracks, with vctrl moved to metal3 over the pfet rows.
The floorplan is described in the note on the drawn ring core.

===========================  ============  ============
Per node (fF)                First draw    Current
===========================  ============  ============
Ring node wiring             47            23.4 to 24.2
Ring node, own top plates    49.7          12.3 to 12.5
Ring node, total             95.9 to 97.6  35.9 to 36.7
Each loadn and loadp node    46.6          17.1 to 18.0
===========================  ============  ============

The startup bench at tt_27C_1v80, band 8 and vctrl at one third of the supply was
run by hand from the decks that ``signoff sim`` wrote, with the period of p3
measured over eight cycles after the start. The schematic figures use the
netlists committed at a93a889 with their estimated wire loads.

===========================================  ===============
Ring                                         Frequency (MHz)
===========================================  ===============
Schematic with its estimated wire loads      447.8
Schematic without wire loads (945bd35)       505.7
First draw, commit 93906b4                   346.2
Current draw, commit dfbda85                 405.4
===========================================  ===============

The extracted core now runs 9.5% below the schematic, against 22.7% for the
first draw.

What remains
------------

Each ring node still carries about 24 fF of wiring against the 17 fF in the
frequency plan, and 12.4 fF of counted metal4 over its own plates. About 5.4 fF
of the wiring lies inside the generated transistors. Most of the rest is the
node's track, set by the feedback node, which must span two cell pitches, and by
the load capacitors, which stand 21.2 um apart while the cells stand 12.6 um
apart. A draw without the generators' guard rings, tried without its taps, gained
only 1.8 fF per node before taps and was not kept.

The bank's bottom plates also extract above their estimates, mainly through the
metal1 line from each bit's units up to its switch beyond the array:

=====  ==============  =================
Bit    Estimate (fF)   Extracted (fF)
=====  ==============  =================
0      1.95            6.4
1      3.9             7.5
2      7.8             12.1
3      15.6            16.4
=====  ==============  =================

The start phase at ff_85C_1v98 is 9.01° on the extracted core against 3.96° on
the schematic, with no mismatch samples.
