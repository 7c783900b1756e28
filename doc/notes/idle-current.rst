Supply current with en low
==========================

While en is low the IP must draw leakage only, at most 10 uA from vdd at every corner beyond the clamp
divider. The idle bench (bench/idle.sp) runs the analog top, ninring_vco, with cal high and band 1000 as
the search leaves them in reset. en is high from 2 to 42 ns, so that the ring and the prescaler stop in
states of their own making, and then low for the rest of a 1 s transient. The figure (``idle_ua``) is the
mean supply current over the last 100 ms less the current of the clamp's top switch, which carries the
whole divider branch. The bench loads are on their own supply.

The figure is taken from a transient, never an operating point, because a failed operating point
silently turns into a transient one and can leave the prescaler's latches balanced. The same figure
over 10 to 20 ms is printed beside it as ``idle_10ms_ua`` to show that the current has settled.

First ring
----------

=============  ===========  ==============
Corner         idle_ua      Divider
=============  ===========  ==============
tt_27C_1v80    2051 uA      69.4 uA
ss_n40C_1v62   1375 uA      57.9 uA
ff_85C_1v98    2787 uA      83.9 uA
=============  ===========  ==============

These are from ``signoff sim`` of the idle bench at commit 97ac661. The start devices hold p1 and n1
against the first stage's inverters, which still drive them, so the IP draws more with en low than it
does running.

Reworked ring
-------------

The reworked ring holds its start state through gates in front of the first stage, so no device fights a
driven output. At commit 2c11ce8 the idle bench gives 16.0 uA at tt_27C_1v80, 0.82 uA at ss_n40C_1v62 and
55.7 uA at ff_85C_1v98 (``signoff sim``). clk_out stops high, and the prescaler alone draws 16.0, 0.8 and
47.9 uA at those corners with its clock held high (below), so it takes nearly all of the figure.

Prescaler with a stopped clock
------------------------------

The TSPC prescaler has dynamic nodes that nothing drives while its clock stands still. Whichever level
clk_out stops at, leakage moves one of them toward mid-rail, and the stage it drives then conducts from
vdd to vss. Leakage moves these nodes slowly at ss cold, which is why the idle bench runs for 1 s. The
prescaler block bench prints its own supply current after ten clock cycles at 480 MHz and 1 s with the
clock held high and held low (``make blocks`` at commit 7384640):

=====================  ===============  ==============
Crossing               Clock held high  Clock held low
=====================  ===============  ==============
tt_27C_1v80            16.0 uA          6.2 uA
ss_n40C_1v62           0.8 uA           0.6 uA
ff_85C_1v62            19.0 uA          9.2 uA
ff_85C_1v98            47.9 uA          24.3 uA
ff_n40C_1v98_rchigh    31.3 uA          28.3 uA
ss_85C_1v98_rclow      25.7 uA          9.4 uA
=====================  ===============  ==============

The prescaler alone therefore exceeds the 10 uA line at ff_85C_1v98 at either clock level, and at
tt_27C_1v80 when the clock stops high, so the idle row cannot be met by the ring's rework alone.

Fix
---

The analog top now feeds the prescaler through a 10 um pfet header that en turns off, with a 0.8 pF MIM
on the switched rail for the prescaler's edges, and an nfet holds the prescaler's output low while it is
off, so the clock buffer behind it sees a defined input. The prescaler's own netlist and ports are
unchanged. With the ring of commit 232c95d, ``signoff sim`` of the idle bench gives:

=============  ==========
Corner         idle_ua
=============  ==========
tt_27C_1v80    0.058 uA
ss_n40C_1v62   0.00019 uA
ff_85C_1v98    8.12 uA
=============  ==========

What remains at ff_85C_1v98 has not been split by block.
