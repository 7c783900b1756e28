SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_JOBS ?= $(shell nproc)

.PHONY: all calibrate test signoff unit clean

all: cosim

# search logic, cosimulation library
RTL_SOURCES := rtl/ninring_sync.sv rtl/ninring_clock_gate.sv rtl/ninring_search.sv \
	rtl/ninring_search_cosim.sv
COSIM_DIR := build/cosim

.PHONY: cosim

cosim: $(COSIM_DIR)/ninring_search.so

# vlnggen names its library after the first source ending in .v, so the sources are joined into
# one such file and read as SystemVerilog
$(COSIM_DIR)/ninring_search.v: $(RTL_SOURCES)
	mkdir -p $(COSIM_DIR)
	cat $(RTL_SOURCES) > $@

$(COSIM_DIR)/ninring_search.so: $(COSIM_DIR)/ninring_search.v
	rm -rf $(COSIM_DIR)/ninring_search_obj_dir $@
	cd $(COSIM_DIR) && ngspice -- vlnggen -sv -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
		--top-module ninring_search_cosim ninring_search.v > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

# search logic, benches and unit tests
.PHONY: logic reset flow logic-unit

RESET_DIR := build/logic/reset

logic:
	tclsh bench/logic.tcl

reset:
	mkdir -p $(RESET_DIR)
	iverilog -g2012 -Wall -o $(RESET_DIR)/reset.vvp rtl/ninring_sync.sv rtl/ninring_clock_gate.sv \
		rtl/ninring_search.sv \
		bench/logic/ninring_reset_tb.sv
	vvp -n $(RESET_DIR)/reset.vvp > $(RESET_DIR)/reset.log
	cat $(RESET_DIR)/reset.log
	grep -qx 'unknown_outputs = 0' $(RESET_DIR)/reset.log

flow:
	tclsh bench/flow.tcl

# the tests of the two scripts run with the other unit tests
unit: logic-unit

logic-unit:
	tclsh tests/test_logic.tcl
	tclsh tests/test_flow.tcl

# behavioural model
.PHONY: model model-unit model-cards model-loop

MODEL_DIR := build/model
MODEL_CORNERS := tt_27C_1v80 ss_n40C_1v62 ff_85C_1v98

all: model

model: $(MODEL_DIR)/ninring_vco.osdi

# the typical card gives the model's defaults
$(MODEL_DIR)/ninring_vco.osdi: model/ninring_vco.va model/cards/tt_27C_1v80.va
	mkdir -p $(MODEL_DIR)
	openvaf $< -o $@

unit: model-unit

model-unit: model
	tclsh tests/test_model.tcl

# The model bench writes each corner's card into its run folder, and this target keeps them
# beside the model. Every corner runs even after a miss, so a failed fit leaves its card out.
model-cards: model
	mkdir -p build/model-cards
	@status=0; \
	for corner in $(MODEL_CORNERS); do \
		signoff sim signoff/ninring.toml model --corner $$corner --out build/model-cards/$$corner \
			> build/model-cards/$$corner.log 2>&1 || status=1; \
		grep -E '^(model |row )' build/model-cards/$$corner.log; \
		card=build/model-cards/$$corner/spec/model/$$corner/card.va; \
		if [ -s $$card ]; then cp $$card model/cards/$$corner.va; else status=1; fi; \
	done; \
	exit $$status
	$(MAKE) model

# the search in the loop around the model at typical, against the transistors at reset release
model-loop: model cosim
	mkdir -p build/model-loop
	signoff sim signoff/ninring.toml model_loop --corner tt_27C_1v80 --out build/model-loop/tt_27C_1v80 \
		> build/model-loop/tt_27C_1v80.log 2>&1; status=$$?; \
	grep -E '^(model_loop |row )' build/model-loop/tt_27C_1v80.log; exit $$status

# The search around the model at every corner card, band by band, with delayed references and
# supply steps, kept out of CI for its time. A corner's table keeps its misses and failed runs,
# and the target fails after writing doc/model_loop_sweep.rst if any run missed.
.PHONY: model-sweep
model-sweep: $(foreach corner,$(MODEL_CORNERS),build/model-sweep/$(corner).tsv)
	tclsh bench/model_sweep.tcl report doc/model_loop_sweep.rst $^

build/model-sweep/%.tsv: model/cards/%.va bench/model_sweep.tcl bench/model_loop.tcl $(MODEL_DIR)/ninring_vco.osdi \
		$(COSIM_DIR)/ninring_search.so
	mkdir -p build/model-sweep
	signoff sim signoff/ninring.toml model_loop --corner $* --out build/model-sweep/$* > build/model-sweep/$*.log 2>&1
	tclsh bench/model_sweep.tcl $* build/model-sweep/$* $@

# block benches and the delay-cell study
.PHONY: blocks

BLOCKS_DIR := build/blocks
BLOCK_BENCHES := clamp d2s prescaler
KIT_COMBINED := $(PDK_ROOT)/sky130A/libs.tech/combined

# crossing: devices, resistors and capacitors, temperature, supply, fastest ring for the converter
BLOCK_CROSSINGS := tt_27C_1v80 ss_n40C_1v62 ff_85C_1v62 ff_85C_1v98 ff_n40C_1v98_rchigh ss_85C_1v98_rclow
tt_27C_1v80.corner := tt typical 27 1.80 1530e6
ss_n40C_1v62.corner := ss high -40 1.62 600e6
ff_85C_1v62.corner := ff low 85 1.62 1530e6
ff_85C_1v98.corner := ff low 85 1.98 1530e6
ff_n40C_1v98_rchigh.corner := ff high -40 1.98 1530e6
ss_85C_1v98_rclow.corner := ss low 85 1.98 1530e6

devices = $(word 1,$($(1).corner))
passives = $(word 2,$($(1).corner))
crossing_of = $(patsubst %/,%,$(dir $(1)))
parameter_set = $(if $(filter typical,$(call passives,$(1))),nom,$(call passives,$(1)))

BLOCK_LOGS := $(foreach crossing,$(BLOCK_CROSSINGS),$(foreach bench,$(BLOCK_BENCHES),$(BLOCKS_DIR)/$(crossing)/$(bench).log))

blocks: $(BLOCK_LOGS)
	@for log in $(BLOCK_LOGS); do \
		echo "$$log"; \
		grep -E '^[a-z0-9_]+ = ' $$log; \
	done

# corner header in the order the kit's own .lib sections use
$(BLOCKS_DIR)/%/header.spice:
	test -d $(KIT_COMBINED)
	mkdir -p $(@D)
	printf '%s\n' \
		'.param MC_MM_SWITCH=0 MC_PR_SWITCH=0' \
		'.param corner_factor=1 process_mc_factor=1 mismatch_factor=1' \
		'.include $(KIT_COMBINED)/continuous/parameters_fet_$(call devices,$*).spice' \
		'.include $(KIT_COMBINED)/continuous/parameters_res_$(call parameter_set,$*).spice' \
		'.include $(KIT_COMBINED)/continuous/parameters_cap_$(call parameter_set,$*).spice' \
		'.include $(KIT_COMBINED)/continuous/models_global.spice' \
		'.include $(KIT_COMBINED)/continuous/models_fet.spice' \
		'.include $(KIT_COMBINED)/continuous/models_bjt.spice' \
		'.include $(KIT_COMBINED)/continuous/models_diodes.spice' \
		'.include $(KIT_COMBINED)/continuous/models_resistors.spice' \
		'.include $(KIT_COMBINED)/continuous/models_capacitors.spice' \
		'.include $(KIT_COMBINED)/corners/$(call devices,$*).spice' \
		'.include $(KIT_COMBINED)/corners/$(call devices,$*)/specialized_cells.spice' \
		'.include $(KIT_COMBINED)/rescap/res_$(call passives,$*)__cap_$(call passives,$*).spice' \
		'.include $(KIT_COMBINED)/rescap/res_$(call passives,$*)__cap_$(call passives,$*)__lin.spice' \
		> $@

# the deck with its model line, temperature and supply replaced
# A run fails the target when a figure on the deck's print lines is missing or left at -1.
.SECONDEXPANSION:
.SECONDARY: $(foreach crossing,$(BLOCK_CROSSINGS),$(BLOCKS_DIR)/$(crossing)/header.spice)
$(BLOCKS_DIR)/%.log: bench/blocks/$$(notdir $$*).sp spice/$$(notdir $$*).spice spice/prescaler.spice \
		$(BLOCKS_DIR)/$$(call crossing_of,$$*)/header.spice
	sed -e 's#^\.lib .*sky130\.lib\.spice.*#.include header.spice#' \
		-e 's#\.\./\.\./spice/#$(CURDIR)/spice/#' \
		-e 's#^\.temp .*#.temp $(word 3,$($(call crossing_of,$*).corner))#' \
		-e 's#^\.param vdd=[0-9.]*#.param vdd=$(word 4,$($(call crossing_of,$*).corner))#' \
		-e 's#^let top_frequency = .*#let top_frequency = $(word 5,$($(call crossing_of,$*).corner))#' \
		$< > $(basename $@).sp
	cd $(@D) && ngspice -b $(notdir $(basename $@)).sp > $(notdir $@).run 2>&1
	for name in $$(sed -n 's/^print //p' $<); do \
		grep -q "^$$name = " $@.run || { echo "$@: no $$name"; exit 1; }; \
	done
	! grep -E '^[a-z0-9_]+ = -1\.0*e\+00$$' $@.run
	mv $@.run $@

# delay-cell study: the first cell and three arrangements at the ring's corners, two runs at a time
.PHONY: cell-study
cell-study:
	test -d $(KIT_COMBINED)
	mkdir -p build/study
	tclsh bench/study/study.tcl > build/study/table.rst
	cat build/study/table.rst

# drawn ring core
LAYOUT_DIR := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: gds layout-png

all: gds

gds: $(LAYOUT_DIR)/ninring_ring.gds

$(LAYOUT_DIR)/ninring_ring.gds: layout/ninring_ring.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/ninring_ring.tcl \
		< /dev/null > $(LAYOUT_DIR)/magic.log 2>&1 || (tail -5 $(LAYOUT_DIR)/magic.log; exit 1)
	test -s $@

# doc/layout.png is committed; redraw it after a change to the layout
layout-png: $(LAYOUT_DIR)/ninring_ring.gds
	$(PYTHON_EXE) layout/plot.py $< doc/layout.png 700

# datasheet plots
PLOTS_DIR := build/plots
PLOTS_VENV := build/venv
PLOTS_JOBS ?= 2

.PHONY: plots plots-data plots-draw plots-unit

# data and plots for the datasheet, kept out of CI for their time
plots: plots-data layout-png
	$(MAKE) plots-draw

plots-data: cosim $(LAYOUT_DIR)/ninring_ring.gds
	signoff extract signoff/ring.toml ninring_ring
	tclsh bench/plots/plots.tcl -jobs $(PLOTS_JOBS)

# redraws doc/bands.png, doc/calibration.png and doc/startup.png from the last data
plots-draw: $(PLOTS_VENV)/.installed
	$(PLOTS_VENV)/bin/python bench/plots/draw.py $(PLOTS_DIR) doc

$(PLOTS_VENV)/.installed:
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install --quiet matplotlib==3.11.2
	touch $@

plots-unit:
	python3 tests/test_plots.py

unit: plots-unit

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
	tclsh tests/test_runs.tcl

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
