Block benches at the crossings
==============================

The clamp, the converter and the prescaler each have a short bench in bench/blocks/. Each bench is run
once, outside CI, at the crossings of the specification's supply and temperature ranges with the kit's
device and passive corners. ``make blocks`` writes the corner header of each crossing
from the kit's parameter, corner and rescap files, replaces the deck's model line, temperature and supply,
and leaves one log per bench in build/blocks/CROSSING/. The target fails when a figure is missing or left
at -1.

The figures below were made by ``make -f Makefile.blocks -j2 blocks`` on a clean checkout of commit
ba2c305, which gave the same figures as the first run of these decks. Every figure is from the schematic
with estimated wire loads.

Crossings
---------

=====================  =======  ======================  ===========  ======  ==============
Crossing               Devices  Resistors, capacitors   Temperature  Supply  Fastest drive
=====================  =======  ======================  ===========  ======  ==============
tt_27C_1v80            tt       typical                 27 °C        1.80 V  1530 MHz
ss_n40C_1v62           ss       high                    -40 °C       1.62 V  600 MHz
ff_85C_1v62            ff       low                     85 °C        1.62 V  1530 MHz
ff_85C_1v98            ff       low                     85 °C        1.98 V  1530 MHz
ff_n40C_1v98_rchigh    ff       high                    -40 °C       1.98 V  1530 MHz
ss_85C_1v98_rclow      ss       low                     85 °C        1.98 V  1530 MHz
=====================  =======  ======================  ===========  ======  ==============

The first two rows after typical are the slow and cold crossing and the fast and hot crossing at low
supply. ff_85C_1v98 is the corner where the ring runs fastest (1530 MHz at band 0). The last two rows set
the passives against the transistors. The fastest drive is the top frequency of the converter bench. It
is lowered to 600 MHz at ss_n40C_1v62 because the ring stays under 540 MHz there.

Clamp
-----

The clamp drives the 10 pF filter from 0 V. Settling is measured from the rise of cal to the entry into
a band of 0.5% around the final value. The need is 0.45 us, and the divider budget is 0.15 mW while cal
is high.

=====================  ========  ========  ===============  ==============  ===============
Crossing               Final     Settling  Divider power    Error to vdd/3  Step at release
=====================  ========  ========  ===============  ==============  ===============
tt_27C_1v80            0.598 V   0.319 us  0.125 mW         -0.27%          -0.37 mV
ss_n40C_1v62           0.534 V   0.388 us  0.094 mW         -1.17%          -0.20 mV
ff_85C_1v62            0.541 V   0.265 us  0.110 mW         0.16%           -0.34 mV
ff_85C_1v98            0.661 V   0.257 us  0.166 mW (miss)  0.18%           -0.50 mV
ff_n40C_1v98_rchigh    0.656 V   0.389 us  0.134 mW         -0.58%          -0.39 mV
ss_85C_1v98_rclow      0.663 V   0.249 us  0.175 mW (miss)  0.41%           -0.48 mV
=====================  ========  ========  ===============  ==============  ===============

The divider draws under 10 nW with cal low at every crossing, and vctrl drifts less than 1 uV in the
0.4 us after release. The divider misses its budget at 1.98 V with low resistors. A longer unit that
meets the budget there pushes settling past 0.45 us at -40 °C with high resistors, so the design is
unchanged. The cause and the attempts are in the note on the clamp divider power.

Converter
---------

The converter on the last stage and the dummies on the other two are driven by antiphase pulses through
kit inverters with 25 fF on each ring node, and out is loaded with the clk_out buffer and the prescaler.
The duty cycle must be 50 ± 5% at clk_out at every crossing, and the converter with its dummies has a
budget of 0.4 mW at 480 MHz.

=====================  ========  ========  ============  ================  ========
Crossing               Out duty  clk_out   clk_out at    clk_out at the    Power
                                 duty      150 MHz       fastest drive
=====================  ========  ========  ============  ================  ========
tt_27C_1v80            49.9%     50.7%     50.3%         52.1%             0.221 mW
ss_n40C_1v62           49.5%     51.3%     50.4%         51.6%             0.189 mW
ff_85C_1v62            50.0%     51.1%     50.4%         53.6%             0.189 mW
ff_85C_1v98            50.0%     50.8%     50.4%         52.6%             0.304 mW
ff_n40C_1v98_rchigh    50.0%     51.0%     50.4%         53.1%             0.298 mW
ss_85C_1v98_rclow      49.7%     50.1%     50.0%         50.3%             0.263 mW
=====================  ========  ========  ============  ================  ========

Out duty, clk_out duty and power are at 480 MHz. The out duty stays between 48.6% and 50.9% when n3 is
moved 20 ps early or late, and between 48.9% and 50.1% at both ends of the drive range. At ss_n40C_1v62
the stand-in drive has 43% duty at p3 alone (356 ps rise, 101 ps fall), and the converter still gives
49.5% because it follows the crossings of p3 and n3. At ss_n40C_1v62 a 1530 MHz drive reaches only 1.07 V at p3 and
the converter holds out high. The ring stays under 540 MHz at that crossing, and a separate run there
with a 1000 MHz drive gave 52.7% at clk_out.

Prescaler
---------

The prescaler is driven through 50 ohm and a kit inverter. A frequency passes when three output periods
after 12 input cycles are each four input periods within 2%, every high time lies between 30% and 70% of
the period and the swing is full. The sweep runs from 140 MHz to 4 GHz. The highest frequency is the last
one before the first failure in the sweep. The ring runs from 148 to 536 MHz at ss and -40 °C and from
509 to 1530 MHz at ff and 85 °C, so the prescaler must pass from 140 MHz to at least 1.53 GHz. Its budget
is 0.3 mW at 480 MHz.

=====================  ============  ================  ===========  ==================
Crossing               At 140 MHz    Highest passing   Power        Start states failed
=====================  ============  ================  ===========  ==================
tt_27C_1v80            divides       3.6 GHz           0.023 mW     0 of 64
ss_n40C_1v62           divides       2.0 GHz           0.018 mW     0 of 64
ff_85C_1v62            divides       3.6 GHz           0.019 mW     0 of 64
ff_85C_1v98            divides       4.0 GHz (top)     0.029 mW     0 of 64
ff_n40C_1v98_rchigh    divides       4.0 GHz (top)     0.027 mW     0 of 64
ss_85C_1v98_rclow      divides       3.6 GHz           0.029 mW     0 of 64
=====================  ============  ================  ===========  ==================

The start states are every combination of the six storage nodes at 480 MHz. Each must divide by four
from the sixth input cycle on.
