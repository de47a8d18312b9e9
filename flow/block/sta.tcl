# Timing of the routed zt_block at one corner with OpenSTA (*zutile — architecture*,
# section 12): the Liberty of that corner, the routed netlist, the extracted parasitics
# (SPEF) and the block's SDC.
#
#   ZT_LIB=... ZT_NETLIST=... ZT_SPEF=... ZT_SDC=... ZT_TOP=zt_block \
#     sta -no_init -no_splash -exit flow/block/sta.tcl
#
# ZT_SPEF may be empty: then no parasitics are read and the report says "zt: spef none".
# zutile.blocksta runs this once per corner and reads the lines that start with "zt: ",
# the lines "worst slack max|min VALUE", and OpenSTA's own Warning and Error lines; the
# rest is OpenSTA's report for the reader. Every "zt: begin NAME" has its "zt: end NAME",
# and the last line is "zt: done", so a run cut short shows.
#
# OpenSTA 3.1.0 says nothing when a cell's timing arc is missing (the pin is merely left
# without a path), so the "cells" section checks each used Liberty cell's arcs here.

proc zt_env {name {may_be_empty 0}} {
  if {![info exists ::env($name)]} {
    puts "zt: error environment variable $name is not set"
    exit 2
  }
  set value $::env($name)
  if {$value eq "" && !$may_be_empty} {
    puts "zt: error environment variable $name is empty"
    exit 2
  }
  return $value
}

# "NULL" or "" is what OpenSTA's object queries return for no object.
proc zt_none {obj} {
  return [expr {$obj eq "" || $obj eq "NULL"}]
}

set lib [zt_env ZT_LIB]
set netlist [zt_env ZT_NETLIST]
set spef [zt_env ZT_SPEF 1]
set sdc [zt_env ZT_SDC]
set top [zt_env ZT_TOP]

read_liberty $lib
puts "zt: begin inputs"
puts "zt: lib $lib"
set names {}
foreach l [get_libs *] {
  if {![zt_none $l]} { lappend names [get_name $l] }
}
puts "zt: library $names"
puts "zt: netlist $netlist"
puts "zt: sdc $sdc"
if {$spef eq ""} {
  puts "zt: spef none"
} else {
  puts "zt: spef $spef"
}
puts "zt: top $top"
puts "zt: end inputs"

read_verilog $netlist
# Black boxes are allowed so that every missing cell is listed (Warning 198 and the
# "cells" section below) instead of the first one stopping the run.
link_design $top

puts "zt: begin units"
report_units
puts "zt: time_unit [sta::unit_scale time]"
puts "zt: end units"

# -- cells: instances without a Liberty cell, arcs missing from the used cells, pins
# left unconnected.
puts "zt: begin cells"
set n_inst 0
array set used {}
foreach inst [get_cells -hierarchical *] {
  if {![$inst is_leaf]} continue
  incr n_inst
  set lc [get_lib_cells -quiet -of_objects $inst]
  if {[zt_none $lc]} {
    puts "zt: missing_cell [get_full_name $inst] [get_property $inst ref_name]"
    continue
  }
  set used([get_name $lc]) $lc
  foreach pin [get_pins -of_objects $inst] {
    if {[zt_none $pin]} continue
    set dir [get_property $pin direction]
    if {$dir eq "internal"} continue
    if {[zt_none [get_nets -quiet -of_objects $pin]]} {
      puts "zt: unconnected_pin [get_full_name $pin] $dir"
    }
  }
}
puts "zt: instances $n_inst"
foreach name [lsort [array names used]] {
  set lc $used($name)
  # Pins an arc leaves or reaches, and the check roles (setup, hold) each pin is the
  # constrained end of.
  array unset from
  array unset to
  array unset checks
  foreach arc [concat {*}[get_timing_edges -of_objects $lc]] {
    if {[zt_none $arc]} continue
    set f [[$arc from] name]
    set t [[$arc to] name]
    set from($f) 1
    set to($t) 1
    lappend checks($t) [$arc role]
  }
  foreach p [get_lib_pins -of_objects $lc] {
    if {[zt_none $p]} continue
    set pn [get_name $p]
    set dir [get_property $p direction]
    if {$dir eq "output" || $dir eq "tristate"} {
      # A tie output (function 0 or 1) is a constant and has no arc.
      set fn [$p function]
      if {$fn eq "0" || $fn eq "1"} continue
      if {![info exists to($pn)]} {
        puts "zt: missing_arc $name $pn no_arc_to_output"
      }
    } elseif {$dir eq "input" || $dir eq "bidirect"} {
      if {![info exists from($pn)] && ![info exists to($pn)]} {
        puts "zt: missing_arc $name $pn no_arc_from_input"
      }
      if {[info exists checks($pn)]} {
        set roles $checks($pn)
        if {[lsearch -exact $roles setup] >= 0 && [lsearch -exact $roles hold] < 0} {
          puts "zt: missing_arc $name $pn no_hold_check"
        }
        if {[lsearch -exact $roles hold] >= 0 && [lsearch -exact $roles setup] < 0} {
          puts "zt: missing_arc $name $pn no_setup_check"
        }
      }
    }
  }
}
puts "zt: cells_used [lsort [array names used]]"
puts "zt: end cells"

read_sdc $sdc
# The routed block's clock runs through its own buffers: time it through them.
set_propagated_clock [all_clocks]
puts "zt: begin clocks"
foreach clk [get_clocks -quiet *] {
  if {[zt_none $clk]} continue
  puts "zt: clock [get_name $clk] [get_property $clk period]"
}
puts "zt: end clocks"

if {$spef ne ""} {
  # Before the SPEF no driver is annotated: the count to compare with afterwards.
  puts "zt: begin annotation_before_spef"
  report_parasitic_annotation
  puts "zt: end annotation_before_spef"
  read_spef $spef
  puts "zt: begin annotation"
  report_parasitic_annotation -report_unannotated
  puts "zt: end annotation"
}

puts "zt: begin check_setup"
check_setup -verbose
puts "zt: end check_setup"

puts "zt: begin worst_slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "zt: end worst_slack"

puts "zt: begin setup_path"
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
puts "zt: end setup_path"

puts "zt: begin hold_path"
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
puts "zt: end hold_path"

puts "zt: begin check_types"
report_check_types -violators -digits 4
puts "zt: end check_types"

puts "zt: done"
