# HURLA readout on sky130hd through the stock flow (run by benches/flow.py)
FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hurla_readout
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(FLOW_SOURCES)/../rtl/hurla_readout.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCES)/slow.sdc

# The kit's full adders ripple at about 0.9 ns a bit at the slow corner, so
# adders are left to ABC.
export ADDER_MAP_FILE :=

# Repair at both timing corners. The flow reads one SDC for both, the slow one,
# whose ring clock and crossing bound are the looser; the bench then times each
# corner against its own SDC.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# The flow estimates nominal wires, and the bench extracts them with the
# kit's max and min rules.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55
