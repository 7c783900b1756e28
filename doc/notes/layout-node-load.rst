Node load of the drawn core
===========================

The schematic gives each ring node 9 fF of estimated wiring (4 fF in the ring,
3 fF in the cell and 2 fF in the bank) and each loadn and loadp node 8 fF. The
extracted core gives about 97 fF on each ring node and 46.6 fF on each loadn
and loadp node, so the drawn ring runs far slower than the schematic.

Cause
-----

The startup bench at tt_27C_1v80, band 8 and vctrl at one third of the supply,
was run by hand from the decks that ``signoff sim`` wrote, with the period of p3
measured over eight cycles after the start. The layout was the one at commit
93906b4 and the netlists were those committed at 945bd35.

===========================================  ===============
Ring                                         Frequency (MHz)
===========================================  ===============
Schematic with its estimated wire loads      447.8
Schematic without wire loads                 505.7
Extracted core                               346.2
===========================================  ===============

The extracted core runs 22.7% below the schematic, against the 8% of extra
node capacitance that the frequency plan allows for. Of the 97 fF on a ring
node, 49.7 fF is the coupling to the node's own capacitor plates (29.5 fF to the
load capacitor's bottom plate, 20.2 fF to the bank's bottom plates). Magic
counts it as metal4 over metal3 at 84 aF/um² under each top plate, in addition
to the capacitor itself, although the capacitor's top plate lies between the
two metals. It raises every bank unit by about 1.36 fF (7% of 19.9 fF) and each
load capacitor by 29.5 fF (4.5%).

The other 47 fF is wiring. The node's channel track is 147.9 um of metal1,
which gives about 13 fF to the substrate and about 9 fF to each neighbouring
track. The track must reach from the first cell to the third for the feedback,
and every node is given the same length.

Fix
---

The first draw had the tracks 0.28 um apart and the whole row long, and gave
110 fF on each ring node. The tracks now stand at a 1.0 um pitch and end at the
outer transistors of the first and last cells, which brought the node to 97 fF.
The remaining load is not mended in the layout. The bank and the delay cell are
to be sized with the extracted figures above, and the cell's 18 um load
capacitor and the 30 um bank arrays set the row length that the tracks must
span.
