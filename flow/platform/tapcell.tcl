# Taps of zt_hv blocks in aligned columns (*zutile — architecture*, sections 4 and 12; design
# review F4). zt_tap_1 stands at the same x in every row, the columns tap_pitch_um apart from
# the row's first site; the last column ends on the row's last site. The first and last
# columns are the rows' end caps, so no row shows a bare edge. OpenROAD's tapcell is not used:
# it staggers taps between rows and doubles them in the first and last rows, which leaves no
# window for a 37-site flip-flop in an edge row, nor for a double-height cell.
# Taps stand in the rows of the row template's site only. Every row of another site (the
# double-height zt_hv_site2 rows of `initialize_floorplan -additional_sites`) must be two
# such rows high and lie on two of them, the lower one upright (R0: VSS at its bottom), so
# that a VSS / VDD / VSS cell meets VSS, VDD and VSS rails; otherwise the script stops. A
# double-height cell then stands between two tap columns in both rows of its pair.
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
  set all [$block getRows]
  set rows {}
  set others {}
  foreach row $all {
    if { [[$row getSite] getName] eq $::zt(site_name) } {
      lappend rows $row
    } else {
      lappend others $row
    }
  }
  if { [llength $rows] == 0 } {
    zt_tap_fail "the floorplan has no rows of site $::zt(site_name)"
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
  foreach row $all {
    lassign [$row getOrigin] x y
    if { $x != $x0 || [$row getSiteCount] * [$row getSpacing] != $width } {
      zt_tap_fail "row [$row getName] does not span the sites of [$first getName]"
    }
  }
  # Each row of another site: two single rows high, on an upright single row (VSS at its
  # bottom) with a single row on top of it.
  set height [[$first getSite] getHeight]
  foreach row $rows {
    lassign [$row getOrigin] x y
    set single($y) [$row getOrient]
  }
  foreach row $others {
    set name [$row getName]
    set sname [[$row getSite] getName]
    lassign [$row getOrigin] x y
    if { [[$row getSite] getHeight] != 2 * $height } {
      zt_tap_fail "row $name of site $sname is not two $::zt(site_name) rows high"
    }
    if { ![info exists single($y)] || ![info exists single([expr {$y + $height}])] } {
      zt_tap_fail "row $name of site $sname at y [expr {$y / double($dbu)}] um does not\
        lie on two $::zt(site_name) rows"
    }
    if { $single($y) ne "R0" } {
      zt_tap_fail "row $name of site $sname at y [expr {$y / double($dbu)}] um starts on\
        a $single($y) row, VDD at its bottom: a VSS / VDD / VSS cell there would short\
        VSS to VDD; the core's origin must be on a VSS rail"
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
  puts "zt_hv tapcell: $n taps in [llength $rows] rows, columns at x = $xs um, gaps $gaps um (limit $::zt(tap_pitch_um)); [llength $others] double rows, each on an R0 row"
}

zt_tap_columns
