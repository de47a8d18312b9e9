# zt_hv: the ORFS platform of the zutile library (*zutile — architecture*, section 12).
# `make platform` assembles build/platform from this folder, the committed views (lef/, lib/),
# the built GDS (build/gds/) and run-time copies of the kit's technology LEF and KLayout files,
# and writes zt_hv_template.tcl from spec/row_template.toml; nothing of the kit is committed.
# No kit cell is named here: every cell a flow may place is a zt_hv cell, so no thin-oxide
# cell can land in a 3.3 V row (no tie, MIN_BUF, ABC driver, latch or clock-gate map).
export PROCESS = ihp-sg13g2

export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
# The site LEF first (ORFS reads SC_LEF before ADDITIONAL_LEFS): OpenROAD finds no site for a
# cell whose SITE it has not read yet.
export SC_LEF = $(PLATFORM_DIR)/lef/zt_hv_site.lef
export ADDITIONAL_LEFS = $(filter-out %/zt_hv_site.lef,$(sort $(wildcard $(PLATFORM_DIR)/lef/zt_*.lef)))
export LIB_FILES = $(PLATFORM_DIR)/lib/zt_hv_typ_3p30V_25C.lib
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/zt_*.gds))

# The tap and the fills are placed by the platform's own steps, never by a resizer.
export DONT_USE_CELLS = zt_tap_1 zt_fill_1 zt_fill_2
export FILL_CELLS = zt_fill_1 zt_fill_2
export TAP_CELL_NAME = zt_tap_1
# No tie cell is drawn yet (step 5 of the order of work): nothing to repair ties with.
export SKIP_REPAIR_TIE_FANOUT = 1

export PLACE_SITE = zt_hv_site
# Double-height cells (zt_mbff4_1: VSS / VDD / VSS) stand on rows of their own site, two
# zt_hv_site rows high, that initialize_floorplan lays from the core's origin, every other
# single row; the core's origin on the 4.62 um grid makes each of them start on an upright
# single row, VSS at its bottom (architecture section 12), and tapcell.tcl stops otherwise.
# On zt_hv_site alone the placer puts such a cell on any row, VDD at its bottom on every
# other one, and neither check_placement nor the router says so.
export ADDITIONAL_SITES = zt_hv_site2
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
# Layer RC for estimates and the extraction rules: run-time copies of the flow's files for
# this kit's metal stack (the layers are the kit's; the cells' are not involved).
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# Metal2 is vertical, Metal3 horizontal (technology LEF).
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt

# The rows run at 3.3 V.
export PWR_NETS_VOLTAGES = VDD 3.3
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
# The KLayout map file of the kit, by its path here: ORFS looks for map files only under
# $FLOW_HOME/platforms/$(PLATFORM), where this platform is not.
export GDS_LAYER_MAP = $(PLATFORM_DIR)/sg13g2.map
