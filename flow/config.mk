# Logic through the stock OpenROAD flow on sky130hd, included by flow/run.sh
# SHAFLASH_ROOT is the project's root, set by flow/run.sh.

export DESIGN_NAME = shaflash_logic
export DESIGN_NICKNAME = shaflash_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D SHAFLASH_SKY130_CELLS
export VERILOG_FILES = $(filter-out %_vectors.sv,$(wildcard $(SHAFLASH_ROOT)/rtl/*.sv))

# ORFS drops SDC_FILE after synthesis, so the post-CTS step reads its own copy of the name
export SDC_FILE = $(SHAFLASH_ROOT)/flow/shaflash_logic.sdc
export SHAFLASH_SDC = $(SDC_FILE)

# slow and fast corners
# ss at -40 C and ff at 100 C are the kit's slowest and fastest 1.6 V and 1.95 V views
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# floorplan
# A strip along the comparator column, 63 slices of 54.9 um, with twelve rows of cells.
# Twelve rows are the fewest that the stock power grid's met5 straps fit in.
export DIE_AREA = 0 0 3458.7 43.52
export CORE_AREA = 5.52 5.44 3453.18 38.08
export IO_CONSTRAINTS = $(SHAFLASH_ROOT)/flow/pins.tcl
export PLACE_DENSITY = 0.45

# timing repair after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SHAFLASH_ROOT)/flow/post_cts.tcl
