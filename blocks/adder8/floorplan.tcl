# kit rows of 3.78 um from the core's lower edge: input registers below the array, result registers above
set ::row_height 3.78
set ::rows_below 4
set ::halo_rows_below 2
set ::halo_rows_above 1
set ::rows_above 2

# the core is exactly the array and its side halos wide, so no kit row runs beside the array
set ::side_halo 4.80

# vdd and vss leave each end of the array on its metal1 rails, and a metal2 strap in the side halo takes each
# rail to the nearest kit rail of its own net: vss down to the top rail of the rows below, vdd up to the bottom
# rail of the rows above. The halo rows are chosen so that those two kit rails are vss and vdd.
set ::strap_offset 1.44
set ::strap_width 0.80

# bias: vnw from the array's metal3 strap straight out to the left edge, vpw on one metal5 line at the array's
# mid-height with a via4 onto every bit's strap, straight out to the right edge
set ::vpw_line_y 7.56
set ::vpw_line_width 0.40

proc um_to_dbu {value} {
  return [expr {round($value * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

proc array_instance {} {
  set found {}
  foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] eq "sera_rca8"} {
      lappend found $inst
    }
  }
  if {[llength $found] != 1} {
    error "adder8: [llength $found] instances of sera_rca8, one expected"
  }
  return [lindex $found 0]
}

# the array's origin in dbu: side halo from the core's left edge, above the rows and the lower halo
proc array_origin {} {
  set core [[ord::get_db_block] getCoreArea]
  return [list [expr {[$core xMin] + [um_to_dbu $::side_halo]}] \
    [expr {[$core yMin] + [um_to_dbu [expr {($::rows_below + $::halo_rows_below) * $::row_height}]]}]]
}
