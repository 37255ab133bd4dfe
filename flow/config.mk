export SEQ_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = sb_seq
export DESIGN_NICKNAME = sb_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/sb_seq.sv
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1
export SDC_FILE           = $(SEQ_ROOT)/flow/sb_seq.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs
export SEQ_SDC            = $(SEQ_ROOT)/flow/sb_seq.sdc

# CORNERS
SEQ_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SEQ_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# FLOORPLAN
# The power ring needs a core of 100 um or more, 20 um inside the die. A site between
# neighbours and a density below what the padded cells need spread them evenly over the core
# (the placer takes 0.54 to 0.57): detailed routing then takes half its CPU time at 0.60.
export DIE_AREA  = 0 0 190 190
export CORE_AREA = 20 20 170 170
export PLACE_DENSITY = 0.35
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too. Buffers every 50 um keep the root within it;
# at 100 um the root drove 16 leaves.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05

# ROUTING
export MAKE_TRACKS   = $(SEQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/fastroute.tcl

# FILL
# Decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
