ninring datasheet
=================

ninring is a 480 MHz ring VCO for the system-clock PLL of a SKY130 microcontroller. Its ring has three
pseudodifferential delay cells and a 4-bit binary-weighted MIM bank on each of its six nodes. At every reset
a successive-approximation search picks the band whose frequency at one third of the supply is nearest
480 MHz, while a clamp holds the control voltage there. When the search raises done, the clamp lets go and
the PLL starts from mid-scale.

Every figure in this datasheet is from the schematic with estimated wire loads, from
``signoff run signoff/ninring.toml`` at commit 6461cfb, unless its line names another run. The ring core
is drawn and checked on its own, but no row is run on its extracted netlist yet.

Delay cell
----------

Each half of the cell is a CMOS inverter of nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um (inp to outn,
inn to outp). A cap_mim_m3_1 of about 460 fF sits in series between each output and a lower node, and a
cross-coupled nfet gated by the opposite output empties that node to vss. A small inverter drives a feed
node from the half's own input, and a minimum-length tuning pfet with its gate on vctrl charges the lower
node from that feed. Its charge reaches the output through the capacitor as a feed-forward pull-up, so a
lower vctrl speeds the stage and the control gain is negative. While the feed is high and the coupling
nfet has not yet turned off, the tuning branch carries DC, about 30 uA a half at tt and mid-scale.

The first stage takes its inputs through transmission gates that open with en. While en is low, small
hold devices set those inputs, which nothing else drives, so the ring waits in its differential start
state without any device fighting a driven output. The other stages have the same gates, always on.

Pins
----

=========  =========  ==========================================================================
Pin        Direction  Function
=========  =========  ==========================================================================
vctrl      analog     control voltage from the loop filter, held at vdd/3 while cal is high
en         in         enables the ring; the search is held in reset while en is low
ref        in         40 MHz reference
rst_n      in         asynchronous reset; the search starts on its release
clk_out    out        CMOS clock from the converter on the last stage
clk_div4   out        clk_out divided by 4 (TSPC)
band[3:0]  internal   band code from the search to the bank, 0 is the fastest band
cal        internal   clamp enable, high from reset until done
done       out        the band is chosen and the clamp is released
fail       out        a trial counted fewer than 8 edges; the ring is taken as dead
vdd, vss   supply     1.62 to 1.98 V
=========  =========  ==========================================================================

Operation
---------

While rst_n is low, every flop of the search is reset, band is 1000 and cal is high, so the clamp's
res_high_po divider drives vctrl to one third of the supply through its transmission gate. The bench
holds reset for 0.5 us and raises en at 0.4 us. The clamp settles a 10 pF filter from 0 V within 0.5% in
0.32 us at typical and 0.39 us at worst (block benches at the crossings, ``make blocks`` at commit ba2c305).

After reset is released, the search opens a window of 16 reference cycles for each bit and counts
clk_div4 edges against 48. The count is read three reference cycles after the window closes, and the next
trial is applied on that edge. After four bits, the nearer to 48 of the last kept trial c and the last
cleared trial c+1 is chosen. When every trial is cleared, band 0 is never measured and band 1 stands from
a count of 44. done rises on the 78th reference edge after release (1.95 us), cal falls and the divider is
cut off. band then holds until the next reset.

If a trial counts fewer than 8 edges, done stays low and fail rises. The search stays in reset while en is
low, so a late enable only delays the search.

Search sequence
---------------

================================================================  ================
Step                                                              Reference cycles
================================================================  ================
Reset release, synchronizer and first window                      2
Each bit: window open, counting on clk_div4                       16
Each bit: count frozen, read, decide, next trial and next window  3
Four bits, with the final choice on the last read edge            76
Total to done                                                     78 (1.95 us)
================================================================  ================

Characteristics
---------------

The frequency rows run at each corner at both -40 and 85 °C. The tuning rows use the ideal band and its
neighbours.

=====================================================  ==============  ==========================================
Parameter                                              Limit           Figure
=====================================================  ==============  ==========================================
Frequency after calibration, typical                   432 to 528 MHz  469.3 MHz (band 6)
Frequency after calibration, every corner              432 to 528 MHz  442.7 (ss, 85 °C) to 496.9 MHz (ff, -40 °C)
Chosen band minus ideal band                           at most 1       1 at worst (tt and ss, 85 °C)
Reset release to done                                  at most 2 us    1.931 us
Supply power after done, typical                       at most 4 mW    2.76 mW
Duty cycle at clk_out                                  45 to 55%       50.18 to 50.57%
Tuning rise, 0.6 V to the fast end                     at least 15%    13.2% at ss, 85 °C (missed) to 20.8%
Tuning fall, 0.6 V to the slow end                     at least 15%    8.4% at ss, -40 °C (missed) to 19.9%
Overlap of neighbouring bands                          at least 0%     17.5% least
Enable to differential oscillation                     at most 20 ns   2.05 ns over 20 mismatch samples
Departure from antiphase after start                   at most 10°     3.04° over 20 mismatch samples (ss)
Antiphase at 0.2 and 1.0 V control, after 150 ns       at most 10°     3.51° over 20 mismatch samples (ss)
Supply current with en low, beyond the clamp divider   at most 10 uA   5.04 uA (ff, 85 °C)
Model against transistors                              at most 3%      1.96% (ff)
Phase noise at 1 MHz, an estimate from .noise          -95 dBc/Hz      -114.2 dBc/Hz (ff), stretch
Frequency pushing, band 8                              1 %/%           2.01 %/% (tt), 2.69 %/% (ss), stretch
=====================================================  ==============  ==========================================

At tt and -40 °C, band 6 runs at 562.7, 470.8 and 398.6 MHz for vctrl of 0.2 V, vdd/3 and 1.0 V.

Power
-----

==========================================  =========  ===========================================
Part                                        Budget     Figure
==========================================  =========  ===========================================
Transistor circuit after done (power row)   3.3 mW     2.76 mW at tt
Search logic over one whole search          0.3 mW     0.302 mW, routed flow's report at typical
Whole IP                                    4 mW       3.06 mW
Clamp divider, during reset and search      0.15 mW    0.125 mW at tt, 0.175 mW at worst (make blocks, ba2c305)
==========================================  =========  ===========================================

The search logic runs in d_cosim during the closed-loop simulation and draws nothing from the simulated
supply, so its power comes from the routed flow (clk_div4 at 120 MHz, ref at 40 MHz, switching from a
simulation of the routed netlist over one search).

Limitations
-----------

The open items are listed in signoff/pending with their best figures. The main ones follow.

- The tuning rise misses 15% at 85 °C at every corner (13.2 to 14.1%), and the fall misses it at
  ss_n40C_1v62 and -40 °C (8.4%), where the tuning pfet has little overdrive at mid-scale.
- The bank is used from band 0 at ss cold to band 15 at ff, with no band to spare for extraction.
- With every trial cleared and band 1 between 430 and 432 MHz, the search can land just under 432 MHz.
- On the extracted core the search lands on band 2 at tt, so the cell and the bank must be re-sized on
  the extracted netlist before its figures replace these.
