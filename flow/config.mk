# Trim decoder flow settings

export CREST_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)
export KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = crest_trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CREST_ROOT)/rtl/trim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CREST_ROOT)/flow/trim_ctrl.sdc

# Timing corners
# The slow library is ss at -40 C and 1.60 V, under the 1.71 V low end of vlogic. The fast one is
# ff at -40 C and 1.95 V, the fastest edges that the kit's libraries hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Threads
# The detailed router's result can change with its thread count, so the count is fixed.
export NUM_CORES = 2

# Floorplan
# The block is a few dozen cells, so the core is set by hand, wide enough for one pitch of the
# met4 and met5 straps.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4

# Port buffers
# Left to itself, buffer_ports picks the delay cell clkdlybuf4s15_1, which adds a nanosecond at
# the slow corner on en's fanout of 14.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
