# The first zt_hv block (*zutile — architecture*, section 12): a structural netlist written by
# zutile.block, placed and routed by ORFS ($FLOW_HOME) on the zt_hv platform (build/platform,
# assembled by `make platform`). `make block` runs it with ZT_ROOT set to the project's root.
export DESIGN_NAME = zt_block
export PLATFORM = zt_hv
export PLATFORM_DIR = $(ZT_ROOT)/build/platform

# No synthesis: the library has no general logic gates and the netlist is ours.
export SYNTH_NETLIST_FILES = $(ZT_ROOT)/flow/block/zt_block.v
export VERILOG_FILES = $(ZT_ROOT)/flow/block/zt_block.v
export SDC_FILE = $(ZT_ROOT)/flow/block/constraint.sdc

# Core origin on the 0.48 um site and 4.62 um row grid (else the floorplan snaps it, IFP-0028,
# and the tracks no longer meet the pins). The core is three tap pitches and one tap wide
# (3 x 83 + 4 = 253 sites, 121.44 um) and 14 rows high, so the tap columns fall 83 sites apart
# with the last one on the row's end; 9.6 um of die around it for the pins.
export DIE_AREA = 0 0 140.64 83.16
export CORE_AREA = 9.60 9.24 131.04 73.92

export PLACE_DENSITY = 0.80

# The netlist stays ours (design review T2): every instance and net is dont_touch, and each
# step that would change the netlist is off, by a variable where ORFS has one and by
# keep_netlist.tcl before the floorplan, resize and CTS steps where it has none. `make block`
# compares the final instances and masters with zt_block.v all the same.
export PRE_FLOORPLAN_TCL = $(ZT_ROOT)/flow/block/keep_netlist.tcl
export PRE_RESIZE_TCL = $(ZT_ROOT)/flow/block/keep_netlist.tcl
export PRE_CTS_TCL = $(ZT_ROOT)/flow/block/keep_netlist.tcl
export DONT_BUFFER_PORTS = 1
export REMOVE_ABC_BUFFERS = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export SKIP_BUFFER_REMOVAL = 1
export SKIP_LAST_GASP = 1
export GPL_TIMING_DRIVEN = 0

# Metal fill belongs to the chip, not to this block (architecture section 12).
export USE_FILL = 0
export OR_SEED = 1
