Ring at rest with en low
========================

With en low the first ring held its first stage with p1 low and n1 high through two hold devices that
overpowered the stage's own inverters. The ring drew 1.4 mA at ss, 2.1 mA at tt and 2.9 mA at ff while
it was off. The fix had to leave the ring in a differential state, because the converter and its two
dummies sit on every stage and their cross-coupled pairs fight their input inverters when both inputs
are equal.

Cause
-----

A ring of three inverting stages has no consistent static state. Each of its two inverter loops (n1,
p2, n3 and p1, n2, p3) needs one node where its driver is stopped, and in a differential rest state one
of those nodes is held high against an nfet and the other low against a pfet, in the same stage.

Cutting that stage's supply does not work with the cell's single vdd and vss ports. The pfets' n-well
is the cell's vdd port, so an output held high forward-biases its drain into the cut well, and the
well then feeds the stage's other pfet into the output that is held low. The nfets' bodies are the
substrate, which a footer cannot cut. A scratch ring with a 60 um header and a 30 um footer on the
first stage drew 175 uA in the ring and 268 uA in the converters at tt_27C_1v80, with n1 stuck at
0.89 V. A header alone leaves every stage in its common mode, and the converters then drew 485 uA.
Both scratch rings were run with the study deck on the first cell with low-threshold inverters and
were not kept.

Fix
---

The ring now feeds each delay cell through its own pair of transmission gates (nfet 2 um, pfet 4 um).
Only the pair in front of the first stage switches with en. While en is low those gates are off,
nothing drives in1p and in1n, and two minimum hold devices set in1p high and in1n low. Every stage
then waits with p high and n low, the converters see a differential input, and no device fights
another. The other two pairs are always on, and every input node carries one hold device of each
type, so all stages and nodes are loaded alike.

With en low the ring then draws only leakage, at most 4.4 uA (ff_85C_1v98), and the three converters
0.5 uA there. The figures of every corner are in the note on the delay-cell study.

Cost
----

The gates put their resistance between a ring node and the next stage. The first cell took the charge of its tuning branch from the other half's input, which is the
previous ring node, and the gates starved it. At tt_27C_1v80 and band 7 the first cell ran at
572/482/382 MHz for 0.2/0.6/1.0 V behind the old hold devices, and at 336/376/338 MHz behind 2/4 um
gates. Wider gates did not restore it: 8/24 um gave 387/368/301 MHz, because their channel capacitance
loads every node. These were quick runs of the study deck (bench/study/ring_study.sp) at
tt_27C_1v80 on the ring and bank of commit 60b1b71 and on scratch copies with other gate widths. The kept cell
therefore feeds its tuning branch from its own input finger (see the note on the delay-cell study).
