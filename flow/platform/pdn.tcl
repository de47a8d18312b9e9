# Power grid of zt_hv blocks (*zutile — architecture*, section 12): Metal1 followpins on the
# cells' rails, vertical Metal4 straps over the tap columns and horizontal Metal5 straps above
# them; the straps on Metal4 and Metal5 are the block's VDD and VSS pins. VDD is 3.3 V.
source $::env(PLATFORM_DIR)/zt_hv_template.tcl

source $::env(PLATFORM_DIR)/global_connect.tcl

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4 Metal5}

# The followpins are as wide as the rails the cells draw.
add_pdn_stripe -grid {grid} -layer {Metal1} -width $::zt(rail_width_um) -followpins
# One VDD and one VSS strap inside each tap column (four sites): the taps carry no signal pin,
# so the via stacks down to the rails take no pin's Metal2 track.
set strap 0.60
set gap 0.36
set inset [expr {($::zt(tap_sites) * $::zt(site_um) - 2 * $strap - $gap) / 2.0}]
add_pdn_stripe -grid {grid} -layer {Metal4} -width $strap -spacing $gap \
  -pitch $::zt(tap_pitch_um) -offset $inset
# Metal5 every four rows.
add_pdn_stripe -grid {grid} -layer {Metal5} -width 1.6 -spacing 1.6 \
  -pitch [expr {4 * $::zt(height_um)}] -offset [expr {$::zt(height_um) / 2.0}]

add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
