# Taps of zt_hv blocks in aligned columns (*zutile — architecture*, sections 4 and 12; design
# review F4). zt_tap_1 stands at the same x in every row, the columns tap_pitch_um apart from
# the row's first site; the last column ends on the row's last site. The first and last
# columns are the rows' end caps, so no row shows a bare edge. OpenROAD's tapcell is not used:
# it staggers taps between rows and doubles them in the first and last rows, which leaves no
# window for a 37-site flip-flop in an edge row, nor for a double-height cell.
# Numbers from zt_hv_template.tcl (written from spec/row_template.toml by `make platform`).
source $::env(PLATFORM_DIR)/zt_hv_template.tcl

proc zt_tap_fail {msg} {
  utl::error FLW 9001 "zt_hv tapcell: $msg"
}

proc zt_tap_columns {} {
  set block [ord::get_db_block]
  set dbu [$block getDefUnits]
  set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
  if { $master == "NULL" } {
    zt_tap_fail "no LEF macro $::env(TAP_CELL_NAME)"
  }
  set rows [$block getRows]
  if { [llength $rows] == 0 } {
    zt_tap_fail "the floorplan has no rows"
  }
  set site [expr {round($::zt(site_um) * $dbu)}]
  set pitch [expr {round($::zt(tap_pitch_um) * $dbu)}]
  set tapw [$master getWidth]
  if { $pitch % $site != 0 } {
    zt_tap_fail "tap pitch $::zt(tap_pitch_um) um is not a whole number of sites"
  }
  # Every row must span the same sites, or the columns cannot line up.
  set first [lindex $rows 0]
  lassign [$first getOrigin] x0 y0
  set width [expr {[$first getSiteCount] * [$first getSpacing]}]
  foreach row $rows {
    lassign [$row getOrigin] x y
    if { $x != $x0 || [$row getSiteCount] * [$row getSpacing] != $width } {
      zt_tap_fail "row [$row getName] does not span the sites of [$first getName]"
    }
  }
  if { $width < 2 * $tapw } {
    zt_tap_fail "rows of [expr {$width / double($dbu)}] um hold no two end caps"
  }
  # Columns from the first site at the pitch; the last one ends on the row's last site.
  # A column that would overlap that end cap abuts it instead, so no gap passes the pitch.
  set last [expr {$x0 + $width - $tapw}]
  set columns {}
  for {set x $x0} {$x < $last} {incr x $pitch} {
    lappend columns [expr {min($x, $last - $tapw)}]
  }
  lappend columns $last
  set n 0
  foreach row $rows {
    set orient [$row getOrient]
    lassign [$row getOrigin] x y
    set c 0
    foreach cx $columns {
      set inst [odb::dbInst_create $block $master "TAP_[$row getName]_$c"]
      $inst setOrient $orient
      $inst setLocation $cx $y
      $inst setPlacementStatus LOCKED
      incr c
      incr n
    }
  }
  set xs {}
  foreach cx $columns {
    lappend xs [format %.2f [expr {$cx / double($dbu)}]]
  }
  set gaps {}
  for {set i 1} {$i < [llength $columns]} {incr i} {
    lappend gaps [format %.2f [expr {([lindex $columns $i] - [lindex $columns [expr {$i - 1}]]) / double($dbu)}]]
  }
  puts "zt_hv tapcell: $n taps in [llength $rows] rows, columns at x = $xs um, gaps $gaps um (limit $::zt(tap_pitch_um))"
}

zt_tap_columns
