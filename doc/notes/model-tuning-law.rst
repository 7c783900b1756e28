Tuning law of the model
=======================

This note records the tuning law of the first model, which was fitted on one band. The model on the
extracted core replaced it with a period law over all sixteen bands (the note on the Verilog-A model).

The first model gave the chosen band's frequency as

    f = f_off + gain * sp(vdd - vctrl - vt) + gain_low * sp(v_low - vctrl)

where sp(x) = s ln(1 + exp(x/s)) is a softplus with a knee width s of 2kT/q at
the corner's temperature. The first term is the tuning pfet conducting from
the source side, which cuts off at vctrl = vdd - vt. The second is the same
pfet conducting from its load side, which sets in at a lower control voltage.
Both terms must move the frequency the same way. f_off, gain and gain_low are
solved by linear least squares at each pair of knees, and vt and v_low are
found by Levenberg-Marquardt from the best three points of a 50 mV grid. vt is
kept within 0.2 to 1.4 V and v_low within -0.2 V and vdd - vt. The fit uses
the transistor sweep at 0.15, 0.3, 0.45, 0.75, 0.9 and 1.05 V.

Cause
-----

Three earlier laws failed on sweeps of the chosen band, made by the model bench (signoff sim) on the
cell of commit 945bd35 and, for the first law, on a scratch variant of the cell that was not kept.

A softplus with a fitted knee width and a fitted exponent on the overdrive
left the knee free between two fit points. On a delay cell variant at ss,
1.62 V, -40 C with high capacitors the pfet cuts off between 0.45 and 0.75 V,
the fit drove s to its 5 mV floor, and it missed 0.6 V by 2.7%.

A single softplus with s held at 2kT/q cannot bend. At ff_85C_1v98 the delay
cell with its tuning pfets sourced from the opposite input speeds up steeply
below 0.45 V, and the law missed 0.2 V by 4.1%.

A second softplus with no sign rule gave five free parameters for six points.
At ss_n40C_1v62 the fit paired two terms of 6.9 GHz/V and opposite sign, met
the fit points within 0.07%, and missed mid-scale (0.54 V) by 3.2%.

Fix
---

The second term is kept, and its gain must have the sign of the first. Where
the free solution breaks that rule, the better of the two fits with one term
dropped is kept. The table gives the largest error of each law at the check
points (0.2 V, a third of the supply, 0.6 V and 1.0 V) on the same transistor
sweeps of the delay cell with its tuning pfets sourced from the opposite input.
Each law was fitted by a 10 mV grid search over its knees, which finds a better
minimum for the second law than the bench did (2.83% against 3.2%).

===================================  ===========  ============  ===========
Law                                  tt_27C_1v80  ss_n40C_1v62  ff_85C_1v98
===================================  ===========  ============  ===========
One softplus, s from 2kT/q           1.62%        1.76%         4.13%
Two softplus terms, either sign      0.58%        2.83%         1.10%
Two softplus terms, one sign         1.64%        1.85%         1.10%
===================================  ===========  ============  ===========
