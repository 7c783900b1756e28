Verilog-A model
===============

model/ninring_vco.va is a behavioural model of the analog top, ninring_vco, for OpenVAF and ngspice.
It has the analog top's pins in the same order, so it can stand in for the transistors with the search
in the loop. It integrates the frequency of the selected band on an internal phase node and drives
clk_out and clk_div4 from that phase. It uses no event functions, and it bounds its own time step to a
fiftieth of the period with ``$bound_step``, because a simulator step of 1 ns otherwise moves the
frequency of a phase-integrating model by several percent.

Pins
----

=========  =========  =====================================================================
Pin        Direction  Behaviour
=========  =========  =====================================================================
vctrl      analog     sets the frequency; pulled toward the clamp's tap while cal is high
en         in         starts the phase after the enable delay; low holds both outputs low
cal        in         connects the clamp and its divider current
b0 to b3   in         band code, b0 the least significant bit
clk_out    out        clock from the phase, through 100 ohm
clk_div4   out        clk_out divided by 4, rising with every fourth rise of clk_out
vdd, vss   supply     supply current of the running ring and of the clamp divider
=========  =========  =====================================================================

Inputs are read at half the supply. The outputs are low until the ring runs, as the prescaler's output
is held low while en is low.

Frequency law
-------------

The period of band code c at control voltage v is

    T = base + step (c - b0) + lsb_step b0 + bend c² + (tune + tune_step c) s(v)

    s(v) = h / (h + sp(vdd - v - vt)),   sp(x) = k ln(1 + exp(x / k))

where h is overdrive_half and k is the knee width. s is the share of the tuning branch that still
slows the ring. It is 1 with the tuning pfet cut off, above vctrl = vdd - vt, and falls toward 0 as
the pfet's overdrive grows. The softplus makes the cut-off explicit, and k is held at 2kT/q of the
corner's temperature. Because the tuning terms grow with the code, the ratio between bands moves with
vctrl. The least significant bit has its own step, because it adds less than its share of the bank on
the extracted core (lsb_step is 0.76 of step in the typical card). The bend term takes up the slight curvature of period
against code.

Enable, supply and clamp
------------------------

A second internal node counts the time since en rose, and drains within a nanosecond when en falls.
The phase starts when that time passes start_ns. While en is high the supply draws supply_current.
While cal is high vctrl is pulled toward clamp_ratio·vdd through clamp_resistance, and the supply
draws vdd/clamp_divider more. A 1 Tohm leak toward the same tap gives vctrl a DC path for the operating
point while cal is low.

A card holds one corner at its own supply and temperature. The frequency follows the supply only
through the tuning pfet's overdrive, so the model does not give the ring's pushing, and the supply
current does not follow the band or vctrl.

Cards
-----

The model bench (``signoff sim signoff/ninring.toml model --corner CORNER``) fits a card at each corner
and writes it as card.va in its run folder. ``make model-cards`` runs the bench at the three corners
and keeps the cards in model/cards/, and the model includes the typical card for its defaults. Another
corner is chosen with a ``.model`` line that gives its card's values.

==================  =====  ======================================================================
Parameter           Unit   Source in the model bench
==================  =====  ======================================================================
vt, overdrive_half  V      searched on a grid of 20 mV and 10%, then ten times finer
knee                V      2kT/q at the corner's temperature
base to tune_step   s      linear least squares at each grid point
start_ns            ns     as the startup bench: band 8, vdd/3, en at 2 ns, latest stage to 80%
                           of its settled differential swing, timed from the analog top's en pin
supply_current      A      supply of the analog top, chosen band at vdd/3, clamp off
clamp_ratio         1      tap of the clamp's netlist, cal high, from vctrl forced 50 mV either
                           side of vdd/3
clamp_resistance    ohm    divider and transmission gate, from the same two points
clamp_divider       ohm    vdd over the supply current of the clamp at its tap
==================  =====  ======================================================================

Model bench
-----------

The bench runs the analog top on transistors with the extracted ring, vctrl driven through 50 ohm and
the clamp off. Each run lasts 28 ns, and its frequency is taken over the whole periods of clk_out from
8 ns. Every band runs at 0.2, 0.6 and 1.0 V. The chosen band is the one nearest 480 MHz at vdd/3, taken
from the 0.6 V runs at typical and walked at vdd/3 elsewhere. The chosen band also runs at 0.15, 0.3,
0.45, 0.75, 0.9 and 1.05 V.

The fit takes every run except the chosen band at the check voltages (0.2 V, vdd/3, 0.6 V and 1.0 V),
so the agreement is a prediction. The compiled model with the fitted card then runs the chosen band at
the check voltages in the same setting and is measured the same way. error_pct is its largest
departure from the transistors, which model_agreement holds to 3%. fit_residual_pct is the law's
largest misfit over the fit points. step_error_pct compares a 60 ns run of the model at vdd/3 with a
1 ns maximum step against one with a 20 ps step.

One corner of the bench takes about 4.5 CPU-min, nearly all of it in the 57 to 59 transistor runs.

Results
-------

From ``make model-cards`` at commit 191a9ee. Every transistor figure is on the extracted ring with
the other blocks on their schematics.

======================  ============  ============  ============
Figure                  tt_27C_1v80   ss_n40C_1v62  ff_85C_1v98
======================  ============  ============  ============
Chosen band             5             0             14
Agreement (error_pct)   0.632%        0.427%        0.408%
Fit residual            1.675%        1.136%        0.752%
vt                      0.876 V       0.924 V       0.920 V
overdrive_half          0.620 V       1.272 V       0.564 V
start_ns                1.635         2.514         1.245
supply_current          1.885 mA      1.100 mA      2.847 mA
clamp_ratio             0.3327        0.3302        0.3340
clamp_resistance        6.171 kohm    6.867 kohm    5.573 kohm
clamp_divider           25.94 kohm    27.99 kohm    23.57 kohm
step_error_pct          0.0001        0.0001        0.0001
======================  ============  ============  ============

start_ns is timed from en at the analog top, ahead of its en buffer, so it exceeds the startup
bench's figure, which is timed at the ring, by the buffer's delay. At typical the startup bench gives
1.400 ns (``signoff sim signoff/ninring.toml startup --corner tt_27C_1v80 --samples 0`` at commit
963b6b6) against 1.635 ns in the card.

At tt_27C_1v80 and ss_n40C_1v62 the residual is largest at an end of the chosen band's sweep (1.05 V
and 0.15 V), where the pfet's knee is softer than a softplus of 2kT/q, because its source is a feed
node that swings with the ring. At ff_85C_1v98 it is largest on band 3 at 0.6 V (0.75%), where the
bank's bit 1 departs from its binary share, which the law does not follow. These places were found
by a scratch script, not kept, that compared the cards with the runs of the same make model-cards.

Closed loop
-----------

The model_loop bench runs the calibration bench's closed loop, with the search in d_cosim, its
bridges, buffers and loads, around the model with the committed card of the corner. It prints the
landed band, the frequency and power after done and the done time. It also runs the transistors of
the same deck up to reset release and prints vctrl there from both, since the clamp has held vctrl
from time zero in either.

The table compares the bench at typical (``signoff sim signoff/ninring.toml model_loop --corner
tt_27C_1v80``, run by ``make model-sweep`` at commit 50d49c3) with the calibration bench on the
transistors at the same corner and 27 °C (the release run of commit ef4215e, whose netlists and closed
loop the later commit leaves unchanged).

=============================  ===========  ===========
Figure                         Model        Transistors
=============================  ===========  ===========
Landed band                    5            5
Ideal band                     5            5
Frequency after done           490.48 MHz   487.66 MHz
Reset release to done          1.9313 us    1.9313 us
Power after done               3.393 mW     3.389 mW
vctrl at reset release         0.5988 V     0.5985 V
vctrl after done               0.5988 V     0.5978 V
=============================  ===========  ===========

Both loops take a 40 ps step. Band 5 runs about 1.02 times the target and band 6 about 0.97 times,
so a window counts 49 edges on band 5 (one over the target of 48) and 46 or 47 on band 6, depending on
where the window falls in the clk_div4 period. At 47 the two are equally near and the tie goes to
band 6. Which count a window sees depends on the phase of clk_div4 at that window, and a 0.5%
difference in frequency moves that phase by a third of a clk_div4 period before the first window.
With a 20 ps step the transistors landed on band 6 at 465.21 MHz (commit 76acc2f), and so did the
model (463.34 MHz), so the landing at typical sits on this tie and either band is within one of the
ideal. The landing in the sweep below is judged against the ideal band for the same reason.

At the other corners the bench (``make model-sweep`` at commit 50d49c3) lands on band 0 at 449.64 MHz
at ss_n40C_1v62 and on band 14 at 477.81 MHz at ff_85C_1v98, both the chosen bands of the model bench
there. vctrl at reset release is 0.5349 V against 0.5339 V on the transistors at ss_n40C_1v62, and
0.6614 V against 0.6610 V at ff_85C_1v98.

One corner of the bench takes about 1 CPU-min: 16 s for the closed loop through the model and 39 s
for the transistors up to reset release (``signoff sim`` at tt, commit 1f03209).

``make model-sweep`` runs the same loop through the model, outside CI, with each corner's card, with
the card scaled so that each band in turn is ideal, with the reference delayed and with supply steps.
Its runs, misses included, are recorded in Closed-loop runs through the model.

Planted fault
-------------

tests/faults/bank_bits_crossed.patch crosses the gates of the bit 1 and bit 2 switches in every bank,
in the schematic and the layout script. b1 then switches four units and b2 two, so the band's period
no longer grows steadily with code. The law cannot follow it, and model_agreement fails.

The patch was applied to a copy of commit 76acc2f, the ring was redrawn with ``make gds``, and
``signoff sim signoff/ninring.toml model --corner tt_27C_1v80`` was run on it. The extracted ring
matched the patched schematic (netgen: circuits match uniquely). Every band then runs at the
frequency of the clean core's band with bits 1 and 2 exchanged, the chosen band is 3, the fit
residual is 12.6% and error_pct is 10.97% against 3%, so model_agreement fails at typical. At the
other two corners the chosen band has bits 1 and 2 equal (band 0 at ss_n40C_1v62, band 14 at
ff_85C_1v98), which the crossing leaves in place. Refitting the clean core's runs with the bits
exchanged, with a scratch script on the model bench's runs of commit 7548ceb that was not kept,
gives 1.9% at ss_n40C_1v62 and 0.7% at ff_85C_1v98 (0.2, 0.6 and 1.0 V only), so the fault is
caught at typical alone.
