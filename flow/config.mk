# sar_cal through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2).
# Run by flow/run.sh (make flow); results in build/flow/. Settings that the stock platform lacks
# for this kit are the ones `signoff help closing` gives for ihp-sg13g2, each with its reason.
export DESIGN_NAME     = sar_cal
export DESIGN_NICKNAME = sar_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SINTAP_ROOT)/rtl/sar_cal.sv
export SDC_FILE           = $(SINTAP_ROOT)/flow/constraint.sdc
# SystemVerilog (always_ff, logic): Yosys's built-in read_slang
export SYNTH_HDL_FRONTEND = slang

# The stock flow repairs one corner unless given both: slow 1.08 V 125 C, fast 1.32 V -40 C Liberty
# of the kit's cells (the platform's SLOW_LIB_FILES and FAST_LIB_FILES), the logic's supply range.
export CORNERS = slow fast
# ns: hold repaired with margin at both corners
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan: ~60 cells. The platform's power ring (TopMetal1/2, 5 um wide, 4.5 um off the core)
# wants a core of 100 um or more, about 20 um inside the die.
export DIE_AREA  = 0 0 140 140
# on the 0.48 x 3.78 um site grid
export CORE_AREA = 20.16 20.16 119.52 119.7
# few cells: spread, short wires
export PLACE_DENSITY = 0.30

# Clock tree: Liberty's fanout limit of 8 binds the tree too (leaves <= 8, a buffer at the root).
export CTS_CLUSTER_SIZE = 8
# um; 50 to 200 served on this kit
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid: 0.48 um in x, 0.42 um in y on Metal1 to Metal5 (the platform's
# own tracks miss it); global routing with a layer adjustment of 0.3.
export MAKE_TRACKS   = $(SINTAP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SINTAP_ROOT)/flow/fastroute.tcl

# Fill cells only: the kit's decap cells placed this way break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# A fixed placement seed: the same layout from the same sources.
export OR_SEED = 1
