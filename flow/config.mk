export DESIGN_NAME = psdm_sinc3
export PLATFORM = sky130hd

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_SOURCE)))

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/psdm_sinc3.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The decimator shares the modulator's 1.5 to 1.98 V supply at -40 to 85 C. At 1.44 V the cold
# library is the slower one for the registers (clock to Q 0.97 ns against 0.84 ns at 100 C).
# No library above 1.95 V exists, and the hold margin below is kept for the last 30 mV.
PDK_ROOT ?= /opt/pdk
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# ROUTING
export OR_SEED = 42
