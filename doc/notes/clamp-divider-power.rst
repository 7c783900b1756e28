Clamp divider power at 1.98 V
=============================

The clamp divider takes 0.125 mW at tt_27C_1v80, inside its budget of 0.15 mW while cal is high. At
1.98 V with the low resistor set it takes 0.166 mW at ff_85C_1v98 and 0.175 mW at ss_85C_1v98_rclow.
The clamp settles vctrl within 0.5% in 0.389 us at the slowest crossing (ff_n40C_1v98_rchigh), against
0.45 us. The figures come from bench/blocks/clamp.sp at the crossings listed in Block benches at the crossings
(``make blocks`` on commit 1820849, repeated with the same figures on ba2c305). The attempts were scratch copies of spice/clamp.spice that were not kept.

Cause
-----

The divider current goes with the square of the supply, and res_high_po is lowest at the low resistor
corner and at 85 °C. Between ff_n40C_1v98_rchigh and ss_85C_1v98_rclow the divider current moves 1.30
times at the same supply.

For a tap at a third of the supply, the source resistance is 2/9 of the divider's total resistance. The
product of settling time and divider power is then fixed by the 10 pF filter, the supply and the 0.5%
band, whatever the unit length. The settling margin (0.45/0.389) times the power margin (0.150/0.175)
leaves 0.99 times, less than the 1.30 times spread of the resistor, so no unit length meets both figures.

Attempts
--------

Every attempt was simulated with the same bench. Settling time is the worst of ss_n40C_1v62 and
ff_n40C_1v98_rchigh, and the power is that of ss_85C_1v98_rclow.

==================  ==================  ==========  =============  ================
Unit length         Gate nfet width     Settling    Divider power  Step at release
==================  ==================  ==========  =============  ================
7.3 um (kept)       4 um                0.389 us    0.175 mW       -0.39 mV
8.7 um              8 um                0.444 us    0.151 mW       -0.75 mV
8.9 um              8 um                0.453 us    0.148 mW       -0.75 mV
8.9 um              16 um               0.452 us    0.148 mW       -1.63 mV
==================  ==================  ==========  =============  ================

The gate nfet is that of the transmission gate. The step at release is that of ff_n40C_1v98_rchigh.
A wider transmission gate does not help, because the divider sets the time constant and the gate adds
only its charge at release.

Switch resistances
------------------

The first comments beside the clamp's switches gave 0.3 kΩ for the top switch and 0.15 kΩ for the
bottom one, two to three times below what the devices show. The clamp bench now prints each switch's
resistance with cal high and vctrl settled. The divider switches are taken as their drop over the divider
current, and the transmission gate from the output conductance of its two devices, because it carries no
current once vctrl has settled. The figures are from ``make blocks`` at commit a93a889.

====================  ==========  =============  =================  ================
Crossing              Top switch  Bottom switch  Transmission gate   Gate pfet share
====================  ==========  =============  =================  ================
tt_27C_1v80           0.87 kΩ     0.40 kΩ        0.36 kΩ            0.01%
ss_n40C_1v62          1.12 kΩ     0.40 kΩ        0.56 kΩ            0.00%
ff_85C_1v62           0.89 kΩ     0.46 kΩ        0.46 kΩ            0.14%
ff_85C_1v98           0.74 kΩ     0.39 kΩ        0.29 kΩ            0.30%
ff_n40C_1v98_rchigh   0.70 kΩ     0.26 kΩ        0.17 kΩ            0.00%
ss_85C_1v98_rclow     0.89 kΩ     0.49 kΩ        0.39 kΩ            0.06%
====================  ==========  =============  =================  ================

The gate's pfet never conducts, because its source sits at a third of the supply, below its threshold. It
is kept for its charge at turn-off. The transmission gate stays below a tenth of the divider's 5.6 kΩ source
resistance at every crossing, so the divider alone sets the settling time.

Status
------

The divider is kept at 7.3 um units, so settling keeps its margin at every crossing and the power budget
is missed at 1.98 V with low resistors. Meeting both needs a path that charges vctrl without a resistive
tap, which changes the clamp's architecture.
