SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_JOBS ?= $(shell nproc)

.PHONY: all calibrate test signoff unit clean

all: cosim

include Makefile.rtl
include Makefile.logic
include Makefile.model
include Makefile.blocks
include Makefile.layout
include Makefile.plots

calibrate: all
	signoff sim signoff/ninring.toml calibration --corner tt_27C_1v80

signoff: all
	@for config in $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS)); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(SIGNOFF_JOBS) || exit 1; \
	done

unit:
	tclsh tests/test_ring_measures.tcl
	tclsh tests/test_measure.tcl

test: signoff unit

clean:
	rm -rf build

# the tuning deck at 27 °C, which the sign-off's tuning rows (run at -40 and 85 °C) leave out
.PHONY: tuning-typical
tuning-typical:
	mkdir -p build/typical
	cd build/typical && ROOT=$(CURDIR) ngspice -b $(CURDIR)/bench/tuning.sp > tuning.log 2>&1
	grep -E '^(ideal_code|rise_pct|fall_pct|overlap_pct|band[0-9]+_mhz) ' build/typical/tuning.log

# the startup bench with 100 mismatch samples at each corner, kept out of CI for its time
# Every corner runs even after a miss, so the record holds the failures too.
STARTUP_CORNERS := tt_27C_1v80 ss_n40C_1v62 ff_85C_1v98
.PHONY: startup-mismatch
startup-mismatch:
	mkdir -p build/startup-mismatch
	@status=0; \
	for corner in $(STARTUP_CORNERS); do \
		signoff sim signoff/ninring.toml startup --corner $$corner --samples 100 -j $(SIGNOFF_JOBS) \
			--out build/startup-mismatch/$$corner > build/startup-mismatch/$$corner.log 2>&1 || status=1; \
		grep -E '^row start_(time|phase)_mismatch' build/startup-mismatch/$$corner.log || status=1; \
	done; \
	exit $$status
