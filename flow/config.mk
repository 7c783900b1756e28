FLOW_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ninring_search
export DESIGN_NICKNAME = ninring_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_ROOT)/rtl/ninring_sync.sv $(FLOW_ROOT)/rtl/ninring_clock_gate.sv \
	$(FLOW_ROOT)/rtl/ninring_search.sv
export SDC_FILE = $(FLOW_ROOT)/flow/constraint.sdc

# repair at both ends of the range, not at typical alone. Of the kit's 1.60 V and
# 1.95 V views, the -40 C ones leave the least setup and hold slack.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.5

# CTS is held to clkbuf_8 and smaller. Left to itself it builds both trees of clkbuf_16, which
# for a few dozen sinks take more power than the flops they clock.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8
