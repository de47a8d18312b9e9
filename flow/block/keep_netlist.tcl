# The block's netlist stays the one zutile.block wrote (design review T2; *zutile —
# architecture*, section 12). Sourced before the floorplan, resize and CTS steps of ORFS:
# every instance and signal net is dont_touch, and the steps ORFS has no switch for are
# turned off here by replacing the helpers and commands that would change the netlist
# (repair_design, repair_timing, buffer removal, clock-tree synthesis and its inverter
# cloning). `make block` compares the final instances and masters with zt_block.v all the same.

# Supplies first: global_connect skips dont_touch instances and nets. VDD and VSS stay
# touchable, so the fills placed after routing are joined to them.
source $::env(PLATFORM_DIR)/global_connect.tcl
set_dont_touch [get_cells *]
set zt_signal 0
foreach zt_net [[ord::get_db_block] getNets] {
  if { [$zt_net getSigType] ni {POWER GROUND} } {
    $zt_net setDoNotTouch 1
    incr zt_signal
  }
}
puts "zt_block: dont_touch on [llength [get_cells *]] instances and $zt_signal signal nets"

foreach zt_cmd {repair_design_helper repair_timing_helper remove_buffers
                clock_tree_synthesis repair_clock_inverters} {
  proc $zt_cmd {args} "puts \"zt_block: $zt_cmd off: the netlist is zutile.block's\""
}
