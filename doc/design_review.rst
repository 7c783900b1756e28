Design review
=============

The findings below come from the plan's design review and from a second review of the plan, which
raised three more cases. Each finding below has the test or run that covers it and what that run showed. Unless a row says
otherwise, the figures come from ``signoff run signoff/ninring.toml`` on the schematic at commit 9d7054e
(the whole run, 91 CPU-min, 12 min on 8 cores). Figures from another commit name it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 20 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR1
     - The ring spreads 2.4 to 2.9 times over the corners, more than the bank covered at x = 0.06.
     - serious
     - x = 0.159 (2.97 um units, 19.5 fF), the nearest-of-two choice, bank switches on the bottom plate,
       no MIM in the fixed node load.
     - Forced bands at vdd/3 from the tuning bench at ss_n40C_1v62 and ff_85C_1v98 at -40 and 85 °C, and
       freq_calibrated at every corner and temperature end.
     - Missed. The spread is 2.85 times at band 0 and 3.38 times at band 7 (237.9 MHz at ss, -40 °C
       against 802.9 MHz at ff, 85 °C), against 2.6 times. The tuning pfet speeds the cell, so it widens
       the spread instead of narrowing it. The bank still reaches 480 MHz at both extremes, with band 1
       (457.8 MHz) at ss cold and band 15 (508.9 MHz) at ff hot, with no band to spare, and
       freq_calibrated is met at every corner and temperature end. See the notes on the ring spread and on
       the choice when every trial is cleared.
   * - DR2
     - "Highest code counting above 48" lands two codes from the ideal.
     - serious
     - Both counts of the last kept trial c and the last cleared trial c+1 are held, and the nearer one is
       chosen on the last read edge.
     - Logic testbench: per-code tables in 0.5 MHz steps with random window phase at band steps of 0.06,
       0.10 and 0.16, plus uneven tables. search_code at every corner and temperature end.
     - 0 failures over 1329, 2001 and 3009 runs and 400 uneven tables. search_code is 0 at every corner
       and temperature end. A group for the case where every trial is cleared (564 runs) has 4 listed
       misses, where band 1 between 430 and 432 MHz lands just under 432 MHz.
   * - DR3
     - The count was read while it could still change.
     - serious
     - The counter clears on the synchronized window and is read three reference cycles after the window
       closes (two in the plan), so the count has been frozen for a full reference cycle down to clk_div4
       of 55 MHz. Done rises on the 78th reference edge.
     - Logic testbench: clk_div4 at 55 to 80 MHz, swept phase and a random late synchronizer stage, plus a
       group whose trial band 8 falls in that range. The calibration bench prints the forced bands near the
       landed one at ss.
     - 0 failures over 416 and 208 runs, least read margin 36.7 ns. With the read after two cycles the same
       bench gave 1015 failures (note on the count read margin). search_time is 1.931 us at every corner.
   * - DR4
     - The tuning pfet runs out of headroom at ss cold and at the supply extremes.
     - serious
     - Minimum-length tuning pfet, at least 20% each way at typical as the design target.
     - The tuning bench at every corner and temperature end, and by hand at 27 °C (``make tuning-typical``).
     - At tt and 27 °C the rise is 17.8% and the fall 20.6% (band 7 and its neighbours,
       ``make tuning-typical`` at commit d379a23), so the rise misses the 20% target. tuning_fall fails at ss_n40C_1v62, -40 °C
       (7.4%) and at ff_85C_1v98, 85 °C (14.6%). Listed in signoff/pending. With the kept cell the
       schematic gives 14.6% rise and 16.5% fall at tt and 27 °C (band 11, ``make tuning-typical`` at
       commit 03279f7).
   * - DR5
     - The model's fit points lay outside the live tuning window.
     - serious
     - Fit points at 0.15, 0.3, 0.45, 0.75, 0.9 and 1.05 V, a softplus cut-off in the frequency law, and
       the residual printed.
     - model_agreement at every corner, with the fit residual beside it.
     - Met. error_pct 1.64% at tt, 1.85% at ss and 1.04% at ff, fit residual 1.01%, 1.26% and 0.29%. The
       1% margin asked for at ss cold holds, with 0.15% to spare.
   * - DR6
     - CI's simulation time did not close.
     - serious
     - Landed band ± 2 only after the closed loop, 25 ns sweep runs from a differential state, reset held
       0.5 us, a per-bench CPU table.
     - The typical closed-loop run is timed (README, per-bench table).
     - One calibration run takes 4.7 CPU-min at tt (three runs in 14.1 CPU-min, ``signoff sim`` at
       commit 945bd35), under the 12 min budget. The whole sign-off takes 91 CPU-min. On the extracted
       core CI took 43.6 min at commit 15c5d0e. KLU, device bypass, trtol 2 and a 40 ps step in the
       calibration's closed loop, a 20 ps tuning step and forced bands from the landed band and its
       neighbours brought it to 29.2 min and about 178 CPU-min (``bash .ci/run`` on a clean clone of
       commit 1f03209, note on CI time on the extracted core).
   * - DR7
     - A dead or late ring still raised done, and the count could be unknown after reset.
     - minor
     - Every flop resets on rst_n, the search is held in reset while en is low, and a trial under 8 edges
       raises fail with done low.
     - Icarus reset test with clk_div4 stopped. Logic testbench cases with en 200 ns after release and
       with a dead or too slow ring.
     - 0 unknown outputs. 0 failures over 8 late-enable runs and 4 dead-ring runs.
   * - DR8
     - The ring's power line had no room for crowbar current and left out the logic.
     - minor
     - Ring line 2.4 mW, transistor circuit 3.3 mW, logic 0.3 mW from the flow's report.
     - The power row at tt, the logic's power from the routed flow, and a goal on their sum.
     - power_mw is 2.64 mW and the logic takes 0.302 mW over a whole search, 2.94 mW in all against 4 mW.
       The logic is just over its 0.3 mW line (listed in signoff/pending).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 20 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - The halves can lose antiphase lock away from mid-scale, where the first cell's capacitor and
       coupling fade together, and no bench would see it.
     - serious
     - The coupling nfet now empties a series load capacitor whatever vctrl is, so the coupling does not
       depend on the tuning pfet.
     - The antiphase bench (band 8, 0.2 and 1.0 V, 200 ns, worst of the last 50 ns) with 20 mismatch
       samples at each corner, held by the project's row antiphase_lock (10 degrees).
     - Met at band 8. Worst departure 4.1° at tt, 3.2° at ss and 5.9° at ff. The bands the search lands
       on at the corners (1 at ss cold, 15 at ff hot) are not run on this bench yet. The first cell drifted to 147° at ss
       and 0.2 V (``signoff sim`` of the same bench on the first cell, without mismatch).
   * - 2
     - The 2.6 times limit ignores the bank's own capacitor corners, so the fast corner runs out of bands.
     - serious
     - The range condition takes x at cap high for the slow end and x at cap low for the fast end, and the
       ring's own spread should stay near 2.3 times.
     - As DR1.
     - Held for the plan. The ring's own spread is 2.85 times, and the bank reaches ff hot only at band
       15 (509 MHz, 6% high). Listed in signoff/pending.
   * - 3
     - The power row leaves out the search logic, so an IP above 4 mW would pass.
     - minor
     - The project's row logic_power takes the routed flow's power report, and a goal holds the power row
       plus that figure to 4 mW. A missing report fails the flow bench.
     - Goal ip_power_mw.
     - Met, 2.94 mW.

Findings of the project's own runs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Fix
     - Run
   * - The first cell had a stable in-phase mode, and the search left it there at tt, -40 °C (duty 33%).
     - The series-capacitor cell, whose in-phase mode decays within 25 ns.
     - duty 49.5 to 50.1% at every corner and temperature end.
   * - The count was read 12.7 ns after its last change at clk_div4 of 55 MHz.
     - Read three reference cycles after the window.
     - As DR3.
   * - Every trial cleared at ss cold, so band 0 was taken without being measured (540 MHz at commit
       4d180bd).
     - Band 1 stands from a count of 44 (note on the choice when every trial is cleared).
     - freq_calibrated at ss_n40C_1v62, -40 °C: band 1, 457.8 MHz. Logic testbench group of 564 runs.

Findings of the review of the first whole circuit
-------------------------------------------------

Unless a row says otherwise, the figures come from ``signoff run signoff/ninring.toml`` at commit
15c5d0e, the whole CI run on a clean clone, in which every bench simulates the extracted netlist of the
drawn core (the converter, prescaler and clamp on their schematics).

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 20 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - With en low the ring drew 1.4 to 2.9 mA, because the start devices held p1 and n1 against the
       first stage's inverters.
     - serious
     - Gates in front of the first stage open with en, and small hold devices set the inputs that
       nothing else drives while they are off. The prescaler's supply is cut and its output held low
       while en is low, because a stopped TSPC leaves dynamic nodes floating.
     - The project's row idle_current (bench/idle.sp, 1 s transient, clamp divider taken off) at every
       corner.
     - Met. 8.45 uA at worst (ff_85C_1v98) against 10 uA on the extracted core, whose wider devices
       leak more than the schematic of commit 6461cfb did (5.04 uA). Before the prescaler's supply was
       cut the ring alone was fixed and the IP still drew 16.0 and 55.7 uA at tt and ff (note on the
       supply current with en low).
   * - R2
     - The tuning branch carried DC, contrary to its comment.
     - minor
     - The comment beside the reworked cell's tuning pfet states the DC (about 34 uA a half at tt and
       mid-scale with the kept sizes), and the ring's power includes it.
     - The delay-cell study's stage and through-current columns (``make cell-study``), and the same
       study of the kept sizes on the schematic (``tclsh bench/study/study.tcl`` with the kept widths
       set, commit d415ebb), which gave 33.6 uA at tt, 5.5 uA at ss_n40C_1v62 and 76 uA at ff_85C_1v98.
     - Stated in the netlist. The power row, which includes it, is 2.76 mW at tt.
   * - R3
     - The ring's swing at ff 85 °C stopped 0.13 V short of each rail.
     - minor
     - The low-threshold inverters drive every ring node.
     - The startup bench prints the extremes of each ring node.
     - 0.109 to 1.996 V at ff_85C_1v98 of 1.98 V, 0.050 to 1.827 V at tt and 0.014 to 1.658 V at ss on the
       extracted core.
   * - R4
     - Off bank units pulled their bottom plates below vss.
     - minor
     - A leaking pfet per bit from the bottom plate to vdd keeps the plate up while its switch is off.
     - The startup bench prints the lowest bottom plate of the off units.
     - +0.09 V at ff_85C_1v98 and +0.32 V at tt (met), but -0.52 V at ss_n40C_1v62, where the leakers are
       weakest, on the extracted core. The finding's case, ff 85 °C, is met.
   * - R5
     - The clamp's comments gave on-resistances two to three times too low.
     - minor
     - Comments from each device's conductance at its corner.
     - The clamp block bench prints each switch's on-resistance (``make blocks``).
     - 0.87 kohm for the top switch, 0.40 kohm for the bottom one and 0.36 kohm for the gate at tt
       (0.56 kohm at ss cold). The gate's pfet never conducts. Settling is unchanged.
   * - R6
     - The tuning pfet's own spread widened the ring's to 3.38 times and left 7.4% of fall at ss cold.
     - serious
     - Low-threshold inverters, whose slow extreme is ss hot, and a tuning pfet fed from its own feed
       node. The bounded study compared the first cell and three arrangements, a positive-gain one
       among them, and kept the one with the least spread.
     - The delay-cell study table (``make cell-study``), the tuning rows at every corner and temperature
       end, and freq_calibrated.
     - Partly met. The band-0 spread fell from 2.51 to 2.12 times in the study table and to 2.08 times on
       the extracted core (note on sizing on the extracted core). freq_calibrated is met at every corner
       and temperature end on the extracted core (448.6 MHz on band 0 at ss_n40C_1v62 and -40 °C, 506.5
       MHz on band 15 at ff_85C_1v98 and -40 °C), but the bank is used from band 0 to band 15. tuning_fall
       is 8.1% at ss cold (listed in signoff/pending).
   * - R7
     - The phase over mismatch held with 0.5° to spare.
     - serious
     - Inverters at L = 0.35 um with 0.8 um2 of gate, sized for matching.
     - start_phase_mismatch at every corner; ``make startup-mismatch`` runs 100 samples at each corner.
     - Met. start_phase_mismatch is 2.24° at worst (ss_n40C_1v62) over 20 samples, and ``make
       startup-mismatch`` at commit 452818b gave 2.25° at worst over 100 samples a corner, with no
       failure (note on start-up over 100 mismatch samples).
   * - R8
     - Figures from several runs, a wrong block diagram and the kit's install path in decks.
     - minor
     - One named run for the README's table, the diagram redrawn from the netlist, $PDK_ROOT in every
       deck, every tool listed.
     - Reading; the decks run from a clean clone under CI.
     - Done. The README's results come from the run named above.
   * - R9
     - The model has no time-step bound and its band law misses four bands away.
     - serious
     - A band law over all 16 bands and $bound_step, with per-corner cards.
     - model_agreement at every corner, the fit residual printed beside it, and the model bench's run
       with a 1 ns maximum step (step_error_pct, held under 0.5% by a unit test).
     - Met. 0.63%, 0.43% and 0.41% at tt, ss_n40C_1v62 and ff_85C_1v98, with fit residuals of 1.68,
       1.14 and 0.75%, and the 1 ns step moves the frequency by 0.0001% at most (``make model-cards``
       at commit 191a9ee, on the extracted core). The cards are kept in model/cards/.
   * - R10
     - The model lacks the IP's pins and its supply current.
     - minor
     - The pins of ninring_vco, with the power row's supply current and the enable delay.
     - The model_loop bench, which runs the search around the model and the transistors to reset
       release.
     - Met. At tt the model draws 3.39 mW against the transistors' 3.39 mW, vctrl at reset release
       agrees within 1 mV, and both land on band 5, the ideal band (model_loop in ``make model-sweep`` at
       commit 50d49c3, the calibration bench in the release run of commit ef4215e, both with the closed
       loop's 40 ps step). With a 20 ps step the transistors landed on band 6, where the count ties
       (note on CI time on the extracted core).
   * - R11
     - The antiphase bench ran band 8 only, never the bands landed at the corners.
     - serious
     - The bench finds the ideal band by forced codes and runs it and its neighbours at 0.2 and 1.0 V.
     - antiphase_lock (20 samples at each corner) and antiphase_lock_temperature (both temperature ends).
     - Met. 2.23° at worst with mismatch and 0.57° at the temperature ends, on the extracted core.
   * - R12
     - The plan's positive-gain example still had negative gain and drew DC.
     - serious
     - The study shows each arrangement's sign first and counts power and the current with en low.
     - The sign, power and en-low columns of the delay-cell study.
     - The positive-gain arrangement of the study (series) turns the sign in its sizing runs, but in the
       study table its rise is -6.0 to 4.3% at four corners and it stays in phase at every corner, so
       the kept cell is negative.
   * - R13
     - Loss of the differential mode where the pfet is strongest went unchecked.
     - serious
     - Phase over 200 ns at the landed bands and the decay of an in-phase start in the study, and the
       antiphase rows on the landed bands.
     - As R11, and the study's phase columns.
     - Met on the antiphase rows (above).
   * - R14
     - Tuning was sized at band 7 while the fast extreme lands on bands 13 to 15.
     - serious
     - Rise and fall judged at the band each corner lands on and its neighbours.
     - tuning_rise and tuning_fall at every corner and temperature end.
     - Missed on the extracted core. The rise is 10.7% at worst (ff_85C_1v98, 85 °C) and the fall 8.1%
       (ss_n40C_1v62, -40 °C), listed in signoff/pending. The sizing runs on the extracted core traded
       tuning for the speed that the slow corner needs (note on sizing on the extracted core).
   * - R15
     - The spread budget left out the bank's own capacitor corners.
     - serious
     - The two-x bound with the capacitor corners and an 8% extraction allowance.
     - Forced codes with 8% more node capacitance (the tuning deck's allowance option and the study).
     - Partly met. The core was re-sized on its extracted netlist, where x is 0.066 and the slow extreme
       still lands on band 0, so the target of an ideal band between 2 and 15 at every corner is missed
       (listed in signoff/pending as ring_spread). Both extremes land within 10% of 480 MHz. Bank units
       over 2.6 um, which would raise x, fail met3.3c in the drawn array.
   * - R16
     - The model has no cal pin.
     - minor
     - The model's pins are ninring_vco's, cal among them.
     - As R10. The clamp's resistance is measured per corner by the model bench (6.17 kohm at tt).
     - Met. While cal is high the model pulls vctrl toward vdd/3 through that resistance, and the
       search around the model starts from the same vctrl as the transistors.
   * - R17
     - At band 15, ff 85 °C and 0.2 V the first ring left antiphase by 12°.
     - serious
     - The reworked cell, and the antiphase rows on the landed bands.
     - As R11.
     - Met. The first ring gave 12.27° there on the same bench; the extracted core gives 0.57° at worst
       over both temperature ends.
