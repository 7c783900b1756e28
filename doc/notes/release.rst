Release runs
============

``signoff run --release`` bars every open item, so it reports what a release would still miss.

=====================  ========  ========================================================================
Configuration          Commit    Result
=====================  ========  ========================================================================
signoff/ring.toml      d415ebb   SIGNOFF PASS: DRC, LVS, extraction, the start-up row at three corners and
                                 the planted layout fault
signoff/ninring.toml   1b0b0f5   spec failed on tuning_rise (10.7% at ff_85C_1v98, 85 °C) and tuning_fall
                                 (8.1% at ss_n40C_1v62, -40 °C), 20 of 22 rows met; goals passed
=====================  ========  ========================================================================

Both runs were made on clean clones with 8 jobs. The faults check of the whole circuit's release run
had not ended when this note was written, and its last line is not recorded here.
