Release runs
============

``signoff run --release`` bars every open item, so it reports what a release would still miss.

=====================  ========  ========================================================================
Configuration          Commit    Result
=====================  ========  ========================================================================
signoff/ring.toml      4aa0c3a   SIGNOFF PASS: DRC, LVS, extraction, the start-up row at three corners and
                                 the planted layout fault
signoff/ninring.toml   ef4215e   SIGNOFF FAIL: spec failed on tuning_rise (10.7% at ff_85C_1v98, 85 °C) and
                                 tuning_fall (8.2% at ss_n40C_1v62, -40 °C), 20 of 22 rows met; goals
                                 passed (ip_power_mw 3.62 mW); faults passed, 4 of 4
=====================  ========  ========================================================================

Both runs were made on clean clones with 8 jobs. The drawn core's run took 17 s. The whole circuit's run took 40.6 min of wall time
and 221 CPU-min, 32 min of it in the rows and 8.6 min in the faults, while ``make model-sweep`` ran
three more simulations beside it for most of the rows. Its last line was ``SIGNOFF FAIL ninring (not
signed off): 3 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt``. The
two tuning rows are the only misses, and both stay in signoff/pending with their bounded study, so no
release is cut.
