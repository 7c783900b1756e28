ninring datasheet
=================

ninring is a 480 MHz ring VCO for the system-clock PLL of a SKY130 microcontroller. Its ring has three
pseudodifferential delay cells and a 4-bit binary-weighted MIM bank on each of its six nodes. At every reset
a successive-approximation search picks the band whose frequency at one third of the supply is nearest
480 MHz, while a clamp holds the control voltage there. When the search raises done, the clamp lets go and
the PLL starts from mid-scale.

The ring core (ninring_ring) is drawn, and every transistor figure in this datasheet is from its extracted
netlist, with the converter, prescaler, clamp and buffers as schematic with estimated wire loads. The
figures come from the release run of commit ef4215e (``signoff run signoff/ninring.toml --release`` on a
clean clone), unless their line names another run.

Delay cell
----------

Each half of the cell is a CMOS inverter of nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um (inp to outn,
inn to outp). A cap_mim_m3_1 of about 460 fF sits in series between each output and a lower node, and a
cross-coupled nfet gated by the opposite output empties that node to vss. A small inverter drives a feed
node from the half's own input, and a minimum-length tuning pfet with its gate on vctrl charges the lower
node from that feed. Its charge reaches the output through the capacitor as a feed-forward pull-up, so a
lower vctrl speeds the stage and the control gain is negative. While the feed is high and the coupling
nfet has not yet turned off, the tuning branch carries DC, about 34 uA a half at tt and mid-scale.

The first stage takes its inputs through transmission gates that open with en. While en is low, small
hold devices set those inputs, which nothing else drives, so the ring waits in its differential start
state without any device fighting a driven output. The other stages have the same gates, always on.

Each ring node carries 15 bank units of 2.6 um (1, 2, 4 and 8 units for b0 to b3). An nfet switch ties a
bit's bottom plates to vss when the bit is high. A low-threshold pfet with its gate on vdd leaks from the
node to each bit's bottom plates, so the plates of an open bit ride above the node's low level and the
switch's junction never clamps them.

Pins
----

=========  =========  ==========================================================================
Pin        Direction  Function
=========  =========  ==========================================================================
vctrl      analog     control voltage from the loop filter, held at vdd/3 while cal is high
en         in         enables the ring, and holds the search in reset while low
ref        in         40 MHz reference
rst_n      in         asynchronous reset of the search, which starts on its release
clk_out    out        CMOS clock from the converter on the last stage
clk_div4   out        clk_out divided by 4 (TSPC)
band[3:0]  internal   band code from the search to the bank, 0 is the fastest band
cal        internal   clamp enable, high from reset until done
done       out        the band is chosen and the clamp is released
fail       out        a trial counted fewer than 8 edges and the ring is taken as dead
vdd, vss   supply     1.62 to 1.98 V
=========  =========  ==========================================================================

Modes
-----

===========  ====  =====  ====================================  ============  ==============  ====  ====
Mode         en    rst_n  Ring and prescaler                    band          cal, clamp      done  fail
===========  ====  =====  ====================================  ============  ==============  ====  ====
Power-down   low   any    held in the start state, prescaler    1000          high, on        low   low
                          supply cut
Reset        high  low    running                               1000          high, on        low   low
Search       high  high   running on each trial band            trial         high, on        low   low
Run          high  high   running, vctrl from the loop filter   chosen        low, off        high  low
Fail         high  high   too slow to count                     last trial    high, on        low   high
===========  ====  =====  ====================================  ============  ==============  ====  ====

In power-down the search is held in reset, so cal stays high and the clamp divider keeps drawing its
current (see Power). Everything else draws leakage only. Raising en starts the ring within a few
nanoseconds from its differential start state (see Start-up). A reset can be applied at any time, and the
search runs again from its release. The band then holds until the next reset, and the loop must keep vctrl
within the band's tuning range.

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

================================================================  ================
Step                                                              Reference cycles
================================================================  ================
Reset release, synchronizer and first window                      2
Each bit: window open, counting on clk_div4                       16
Each bit: count frozen, read, decide, next trial and next window  3
Four bits, with the final choice on the last read edge            76
Total to done                                                     78 (1.95 us)
================================================================  ================

.. figure:: calibration.png

   Closed-loop calibration of the extracted core at tt_27C_1v80, with the search in the loop through
   d_cosim. The trials are bands 8, 4, 6 and 5, band 5 is chosen and done rises 1.93 us after the release
   of rst_n. vctrl starts from the filter's operating point before cal first rises. Made by ``make plots``
   (bench/plots/calibration.sp) at commit 50d49c3.

Characteristics
---------------

Every row of the specification and the project's own rows are listed below. A pair of figures is for
-40 and 85 °C at that corner's process and supply, and a single figure is at the corner's own
temperature. A figure of a mismatch row is the worst of its 20 samples. The ring core is extracted in
every transistor figure. The sign-off's own table labels these figures "on the schematic", because the
converter, the prescaler, the clamp and the buffers around the core stay schematic. The runs are:

- A: the release run of commit ef4215e (``signoff run signoff/ninring.toml --release`` on a clean
  clone, 8 jobs). The search_code figure at tt and 27 °C comes from the same run's typical calibration,
  which the row itself does not judge. The run had no device bypass, which the benches have taken
  since. Bypass moves the start-up and antiphase figures at ss_n40C_1v62 by up to 0.25° and the others
  by far less.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 16 16 8

   * - Row
     - Limit
     - tt_27C_1v80
     - ss_n40C_1v62
     - ff_85C_1v98
     - Run
   * - function_tt, frequency after calibration
     - 432 to 528 MHz
     - 487.7 MHz (band 5)
     -
     -
     - A
   * - freq_calibrated, frequency after calibration
     - 432 to 528 MHz
     - 472.7 / 479.3 MHz
     - 448.8 / 460.9 MHz
     - 506.1 / 477.0 MHz
     - A
   * - search_code, chosen band minus ideal band
     - at most 1
     - 0 at 27 °C, 0 / 0
     - 0 / 0
     - 0 / 0
     - A
   * - search_time, reset release to done
     - at most 2 us
     - 1.931 us
     - 1.931 us
     - 1.931 us
     - A
   * - power, supply power after done
     - at most 4 mW
     - 3.39 mW
     -
     -
     - A
   * - duty, at clk_out
     - 45 to 55%
     - 50.49 / 50.65%
     - 51.54 / 49.40%
     - 50.46 / 50.60%
     - A
   * - tuning_rise, mid-scale to 0.2 V, chosen band and neighbours
     - at least 15%
     - 15.8 / 11.4%, missed
     - 17.7 / 11.0%, missed
     - 13.3 / 10.7%, missed
     - A
   * - tuning_fall, mid-scale to 1.0 V, chosen band and neighbours
     - at least 15%
     - 13.6 / 16.9%, missed
     - 8.2 / 17.8%, missed
     - 12.5 / 12.4%, missed
     - A
   * - band_overlap, least overlap of neighbouring bands
     - at least 0%
     - 20.1 / 19.7%
     - 17.3 / 21.7%
     - 17.0 / 14.8%
     - A
   * - start_time, enable to differential oscillation
     - at most 20 ns
     - 1.40 ns
     - 2.10 ns
     - 1.06 ns
     - A
   * - start_phase, departure from 180°
     - at most 10°
     - 0.39°
     - 0.30°
     - 0.53°
     - A
   * - start_time_mismatch, 20 samples
     - at most 20 ns
     - 1.41 ns
     - 2.12 ns
     - 1.07 ns
     - A
   * - start_phase_mismatch, 20 samples
     - at most 10°
     - 1.58°
     - 2.24°
     - 1.45°
     - A
   * - model_agreement, model against transistors
     - at most 3%
     - 0.63%
     - 0.42%
     - 0.41%
     - A
   * - logic_bench, failures of the search's bench (RTL, Verilator)
     - 0
     - 0, and 4 listed misses
     -
     -
     - A
   * - logic_reset, unknown outputs after reset (RTL, Icarus)
     - 0
     - 0
     -
     -
     - A
   * - flow_setup, routed, slow and fast Liberty, 5% derate
     - at least 0 ns
     - 0.106 ns
     -
     -
     - A
   * - flow_hold, routed, slow and fast Liberty, 5% derate
     - at least 0 ns
     - 0.206 ns
     -
     -
     - A
   * - flow_violations, routed
     - 0
     - 0
     -
     -
     - A
   * - phase_noise at 1 MHz, an estimate from .noise (stretch)
     - at most -95 dBc/Hz
     - -115.7 dBc/Hz
     - -115.7 dBc/Hz
     - -114.2 dBc/Hz
     - A
   * - pushing, mid-scale control held (stretch)
     - at most 1 %/%
     - 1.90 %/%, missed
     - 2.63 %/%, missed
     - 1.38 %/%, missed
     - A
   * - logic_power, routed search logic over one search (stretch)
     - at most 0.3 mW
     - 0.232 mW
     -
     -
     - A
   * - antiphase_lock, last 50 ns of 200 ns at 0.2 and 1.0 V, 20 samples
     - at most 10°
     - 1.68°
     - 2.23°
     - 1.48°
     - A
   * - antiphase_lock_temperature, as antiphase_lock without mismatch
     - at most 10°
     - 0.30 / 0.20°
     - 0.57 / 0.30°
     - 0.23 / 0.14°
     - A
   * - idle_current, en low, beyond the clamp divider
     - at most 10 uA
     - 0.068 uA
     - 0.0003 uA
     - 8.45 uA
     - A
   * - ip_power_mw (goal), power plus logic_power
     - at most 4 mW
     - 3.62 mW
     -
     -
     - A

The logic bench's listed misses are four runs in which every trial is cleared and band 1 runs between 430
and 432 MHz, where the search can land just below the 432 MHz edge. The rows of the search logic and the
flow have no process corner of their own and are given under the typical corner.


Tuning
------

.. figure:: bands.png

   Frequency of every band against vctrl on the extracted core, at each corner's own temperature. The
   dashed line is one third of the supply and the grey band is 480 MHz within 10%. Made by ``make plots``
   (bench/plots/bands.sp, 16 bands at 9 control voltages, frequency of p3 - n3 from 8 to 25 ns) on a clean
   clone of commit 0686ea7.

The control gain is negative, so frequency falls as vctrl rises. At tt the gain is largest between 0.5
and 0.8 V, where band 6 falls by about 20 MHz for each 100 mV. At ss_n40C_1v62 the pfet has about 0.17 V of
overdrive at mid-scale and turns off near 0.71 V, so every band flattens above that and the fall side is
short. The table gives the tuning bench's frequencies at one third of the supply, and the ideal band at
0.2 V, one third of the supply and 1.0 V (run A).

============  ======  ============  =============  ==========  =====================
Corner        Temp    Band 0 (MHz)  Band 15 (MHz)  Ideal band  Ideal band at 0.2 V,
                                                                vdd/3 and 1.0 V (MHz)
============  ======  ============  =============  ==========  =====================
tt_27C_1v80   -40 °C  675.7         333.5          6           546.8, 471.7, 407.1
tt_27C_1v80   85 °C   642.3         325.4          5           536.4, 480.3, 398.3
ss_n40C_1v62  -40 °C  447.0         199.2          0           526.3, 447.0, 410.5
ss_n40C_1v62  85 °C   462.1         211.2          0           512.8, 462.1, 379.7
ff_85C_1v98   -40 °C  927.6         505.6          15          572.7, 505.6, 442.2
ff_85C_1v98   85 °C   838.9         467.3          14          529.1, 477.8, 418.5
============  ======  ============  =============  ==========  =====================

Band 0 spreads 2.08 times between ss_n40C_1v62 at -40 °C and ff_85C_1v98 at -40 °C. The slow extreme
lands on band 0 and the fast one on band 15, so no band is left at either end.

Start-up
--------

.. figure:: startup.png

   Start-up of the extracted core at tt_27C_1v80, band 8 and vctrl at one third of the supply, after en
   rises at 2 ns. Made by ``make plots`` (bench/plots/startup.sp) on a clean clone of commit 0686ea7.

The two outputs of each stage leave their start state in opposite directions as soon as the first stage's
input gates open, so the ring starts in its differential mode with no in-phase transient.

Power
-----

Supply power of the transistor circuit after done, with vctrl at one third of the supply and the ring on
its chosen band. It includes the ring, the converter, the prescaler, the clamp and the interface buffers,
but not the bench's loads on clk_out and clk_div4.

============  ===========  ====  ============  ===
Corner        Temperature  Band  Power         Run
============  ===========  ====  ============  ===
tt_27C_1v80   27 °C        5     3.39 mW       A
tt_27C_1v80   -40 °C       6     3.40 mW       A
tt_27C_1v80   85 °C        5     3.40 mW       A
ss_n40C_1v62  -40 °C       0     1.79 mW       A
ss_n40C_1v62  85 °C        0     1.90 mW       A
ff_85C_1v98   -40 °C       15    5.82 mW       A
ff_85C_1v98   85 °C        14    5.64 mW       A
============  ===========  ====  ============  ===

The specification holds power to 4 mW at the typical corner only. At ff_85C_1v98 the ring runs on band 14
or 15 with 1.98 V, and the IP takes well over 4 mW.

Other parts of the supply budget:

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Part
     - Budget
     - Figure
   * - Search logic over one whole search
     - 0.3 mW
     - 0.232 mW, the routed flow's report at typical (A)
   * - Whole IP after done at tt_27C_1v80
     - 4 mW
     - 3.62 mW, the transistor circuit and the search logic (A)
   * - Clamp divider, during reset and search
     - 0.15 mW
     - 0.125 mW at tt, 0.175 mW at worst (``make blocks`` at commit ba2c305)
   * - Supply current with en low, beyond the clamp divider
     - 10 uA
     - 0.068 uA at tt, 0.0003 uA at ss, 8.45 uA at ff (A)

The search logic runs in d_cosim during the closed-loop simulation and draws nothing from the simulated
supply, so its power comes from the routed flow (clk_div4 at 120 MHz, ref at 40 MHz, switching from a
simulation of the routed netlist over one search). In power-down the clamp divider still draws its
current, because cal stays high while the search is held in reset.

Model
-----

ninring_vco (model/ninring_vco.va) is a Verilog-A model of the analog top for OpenVAF, with the same pins
in the same order (vctrl, en, cal, b0 to b3, clk_out, clk_div4, vdd, vss), so it stands in for the
transistors with the search in the loop. It integrates the frequency of the selected band on an internal
phase node, bounds its own time step to a fiftieth of the period with ``$bound_step`` and uses no event
functions. The period of band code c at control voltage v is

    T = base + step (c - b0) + lsb_step b0 + bend c² + (tune + tune_step c) s(v)

    s(v) = h / (h + sp(vdd - v - vt)),   sp(x) = k ln(1 + exp(x / k))

so the tuning pfet's cut-off at vctrl = vdd - vt is explicit and the ratio between bands moves with vctrl.
While cal is high the model pulls vctrl toward vdd/3 through the clamp's resistance, its supply current
follows en and cal, and it starts after the enable delay that the startup bench measures.

``make model`` compiles it to build/model/ninring_vco.osdi, with the typical card as its defaults. The
model bench fits each corner from transistor runs of all 16 bands at 0.2, 0.6 and 1.0 V on the extracted
core, and ``make model-cards`` keeps the cards in model/cards/. The note on the Verilog-A model gives the
parameters, the cards and how a deck loads them.

============  ====================  ============  ============
Corner        Model against         Fit residual  Clamp
              transistors
============  ====================  ============  ============
tt_27C_1v80   0.63%                 1.68%         6.17 kohm
ss_n40C_1v62  0.42%                 1.14%         6.87 kohm
ff_85C_1v98   0.41%                 0.75%         5.57 kohm
============  ====================  ============  ============

The figures come from ``make model-cards`` at commit 191a9ee. With the search in the loop at tt the model
and the transistors both land on band 5, and vctrl at reset release agrees within 1 mV (model_loop bench
in ``make model-sweep`` at commit 50d49c3, calibration bench in run A). ``make model-sweep`` runs the search around the model at every corner card,
band, reference phase and supply step, and records each landing in doc/model_loop_sweep.rst.

Layout
------

.. figure:: layout.png

   The drawn core, p nodes' banks at the top. Drawn by ``make layout-png`` at commit c3adb2d.

The core is 93.7 um wide and 146.1 um high (13,691 um²) and is drawn by layout/ninring_ring.tcl from the
kit's device generators (``make gds``, plotted by ``make layout-png``). The transistors of the three cells
stand in one strip across the middle, with the enable inverter at its left end. Each cell is two halves
mirrored about the strip's centre line, which carries the vss rail, and the half above the line drives p
and the half below drives n. The load capacitors and banks of the p nodes lie above the strip and those of
the n nodes below it, each directly above or below its own cell.

The layout is matched in these ways:

- The two halves of every cell are mirror images, so p and n of a stage see the same devices and wiring.
- Every ring node's track is stretched to the length of the longest one.
- Each bank is an array of 7 by 5 units. The 15 active units form a common-centroid core of 3 by 5 about
  the bit-0 unit, and the outer ring of 20 dummy units has both plates on vss.
- Every MIM top contact is the generator's narrowest strip, so the metal4 over metal3 that extraction
  counts under a top plate stays small and alike on every node.

Extracted capacitance of the core's nets (``signoff extract signoff/ring.toml`` at commit 2c806c7), in fF:

=========================  ========  =====  =====
Net                        N = 1     N = 2  N = 3
=========================  ========  =====  =====
pN (ring node)             34.5      33.4   34.0
nN (ring node)             34.4      33.4   34.0
inNp (stage input)         16.6      18.4   18.0
inNn (stage input)         16.5      18.4   17.9
loadp of cell N            16.1      16.4   16.3
loadn of cell N            16.1      16.5   16.3
feedp and feedn of cell N  5.5, 5.6  5.6    5.6
=========================  ========  =====  =====

The bank bottom plates carry 8.0, 9.2, 14.0 and 20.9 to 21.1 fF for bits 0 to 3, alike on the six nodes
within 0.2 fF.

The core has no DRC error (``signoff run signoff/ring.toml --only drc``) and matches its schematic
(``--only lvs``, 154 devices and 57 nets, area figure 13,691 um²), both at commit e048103, whose layout is
that of commit 2c806c7. The drawn core's whole configuration passes ``signoff run --release`` at commits
d415ebb and 4aa0c3a, whose layout is the same.

Limitations
-----------

The open items are listed in signoff/pending with their best figures. The main ones follow.

- The tuning rise misses 15% at 85 °C at every corner (10.7 to 11.5%) and at ff_85C_1v98 at -40 °C
  (13.3%). The fall misses it at ss_n40C_1v62 at -40 °C (8.1%), at tt_27C_1v80 at -40 °C (13.6%) and at
  ff_85C_1v98 (12.4 and 12.5%).
- The bank is used from band 0 at ss cold to band 15 at ff cold, with no band to spare.
- With every trial cleared and band 1 between 430 and 432 MHz, the search can land just under 432 MHz.
- Frequency pushing is 1.38 to 2.63 %/% against the stretch figure of 1 %/%.
