# rows under the array and its upper and lower halos are removed whole, since the core is no wider than the
# array and its side halos
source $::env(ADDER8_HOME)/floorplan.tcl

set block [ord::get_db_block]
set box [[array_instance] getBBox]
set bottom [expr {[$box yMin] - [um_to_dbu [expr {$::halo_rows_below * $::row_height}]]}]
set top [expr {[$box yMax] + [um_to_dbu [expr {$::halo_rows_above * $::row_height}]]}]
set removed 0
foreach row [$block getRows] {
  set row_box [$row getBBox]
  if {[$row_box yMin] < $top && [$row_box yMax] > $bottom} {
    odb::dbRow_destroy $row
    incr removed
  }
}
set expected [expr {4 + $::halo_rows_below + $::halo_rows_above}]
if {$removed != $expected} {
  error "adder8: $removed rows removed around the array, $expected expected"
}
