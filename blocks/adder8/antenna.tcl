# The array's LEF has no antenna figures, so the router's antenna check cannot see the gates behind its inputs
# nor the drivers behind its outputs. A diode is placed beside each array input and beside each gate that the
# array drives, before global routing.
source $::env(ADDER8_HOME)/floorplan.tcl

set array [array_instance]
set box [$array getBBox]
set input_row_y [expr {[$box yMin] - [um_to_dbu [expr {($::halo_rows_below + 1) * $::row_height}]]}]
set ::antenna_diodes 0

proc add_diode {net x y} {
  set block [ord::get_db_block]
  set row {}
  foreach candidate [$block getRows] {
    set row_box [$candidate getBBox]
    if {[$row_box yMin] <= $y && [$row_box yMax] > $y} {
      set row $candidate
    }
  }
  if {$row eq ""} {
    error "adder8: no row at [expr {$y / 1000.0}] for the diode of [$net getName]"
  }
  set master [[ord::get_db] findMaster sg13g2_antennanp]
  set diode [odb::dbInst_create $block $master "array_diode_$::antenna_diodes"]
  [$diode findITerm A] connect $net
  $diode setOrient [$row getOrient]
  $diode setLocation $x [[$row getBBox] yMin]
  $diode setPlacementStatus PLACED
  incr ::antenna_diodes
}

foreach iterm [$array getITerms] {
  set net [$iterm getNet]
  if {$net == "NULL" || [$net getSigType] ne "SIGNAL"} {
    continue
  }
  if {[$iterm isInputSignal]} {
    set x [[$iterm getBBox] xMin]
    add_diode $net $x $input_row_y
  } else {
    foreach sink [$net getITerms] {
      if {[$sink getInst] ne $array && [$sink isInputSignal]} {
        lassign [[$sink getInst] getLocation] x y
        add_diode $net $x $y
      }
    }
  }
}
puts "adder8: $::antenna_diodes antenna diodes added"

global_connect
detailed_placement
check_placement -verbose
