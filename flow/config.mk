# ORFS configuration of the range sequencer on sky130hd

export DESIGN_NAME = rangectl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/rangectl.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# read_slang is built into this Yosys, so the .sv source is read as it stands
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The vin domain runs from 1.5 to 1.95 V and -20 to 85 C. The kit has no 1.5 V file, so the
# slow corner is at 1.40 V. The flow repairs at the -40 C files, and flow/report.py also
# judges the 100 C file of each voltage.
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Port buffers
# buffer_ports picks the delay cell clkdlybuf4s18_1 on its own, which adds 1 ns at the
# slow corner to the hi to ready path.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.5

# Detailed-route seed
export OR_SEED = 1
