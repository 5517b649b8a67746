# PROJECT_ROOT comes from flow/run.tcl
export PLATFORM = asap7
export DESIGN_NAME = pll_ctrl
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE = $(PROJECT_ROOT)/flow/pll_ctrl.sdc

# The logic takes the low-threshold cells, as the analog blocks do. At the slow corner they
# shorten the modulator path by a quarter against the kit's default regular-threshold cells.
export ASAP7_USE_VT = LVT

# The platform maps every adder onto a ripple chain of its full-adder cells. Left to ABC,
# the adders of the loop filter and the modulator give a path a third shorter.
export ADDER_MAP_FILE =

# synthesis maps at the slow corner, and repair sees both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# repair, margins in ps as in the asap7 Liberty
# The setup margin leaves room for the routed parasitics, which the repair before
# routing only estimates.
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 50

# The SDC is read again once the tree is built, because SDC_FILE is gone by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export LOGIC_SDC = $(SDC_FILE)
