# special wires drawn after pdngen, which leaves the array's rails and bias straps unconnected
source $::env(ADDER8_HOME)/floorplan.tcl

proc new_swire {name} {
  set net [[ord::get_db_block] findNet $name]
  if {$net == "NULL"} {
    error "adder8: no net $name"
  }
  return [odb::dbSWire_create $net ROUTED]
}

proc layer {name} {
  return [[ord::get_db_tech] findLayer $name]
}

proc via {swire name x y} {
  set via [[ord::get_db_tech] findVia $name]
  if {$via == "NULL"} {
    error "adder8: no via $name in the technology"
  }
  odb::dbSBox_create $swire $via $x $y STRIPE
}

proc block_pin {name layer x1 y1 x2 y2} {
  set bterm [[ord::get_db_block] findBTerm $name]
  if {$bterm == "NULL"} {
    error "adder8: no port $name"
  }
  set pin [odb::dbBPin_create $bterm]
  odb::dbBox_create $pin [layer $layer] $x1 $y1 $x2 $y2
  $pin setPlacementStatus FIRM
}

# the array pin's placed box on one layer; the array is placed R0
proc array_pin {term layer} {
  set inst [array_instance]
  lassign [$inst getLocation] x y
  foreach mpin [[[$inst getMaster] findMTerm $term] getMPins] {
    foreach geom [$mpin getGeometry] {
      if {[[$geom getTechLayer] getName] eq $layer} {
        return [list [expr {$x + [$geom xMin]}] [expr {$y + [$geom yMin]}] [expr {$x + [$geom xMax]}] \
          [expr {$y + [$geom yMax]}]]
      }
    }
  }
  error "adder8: sera_rca8 has no $term pin on $layer"
}

# a kit rail of this net on metal1 that holds the point, drawn by pdngen from the rows
proc kit_rail_at {name x y} {
  foreach swire [[[ord::get_db_block] findNet $name] getSWires] {
    foreach sbox [$swire getWires] {
      if {[$sbox isVia] || [[$sbox getTechLayer] getName] ne "Metal1"} {
        continue
      }
      if {[$sbox xMin] <= $x && [$sbox xMax] >= $x && [$sbox yMin] < $y && [$sbox yMax] > $y} {
        return [expr {([$sbox yMin] + [$sbox yMax]) / 2}]
      }
    }
  }
  error "adder8: no $name rail on metal1 at [expr {$x / 1000.0}] [expr {$y / 1000.0}]"
}

# two via1 cuts side by side on the strap
proc strap_vias {swire x y} {
  set offset [um_to_dbu 0.205]
  via $swire Via1_XX [expr {$x - $offset}] $y
  via $swire Via1_XX [expr {$x + $offset}] $y
}

# vdd and vss: each rail continued on metal1 into both side halos, then a metal2 strap to a kit rail
proc rail_straps {} {
  set box [[array_instance] getBBox]
  set half [expr {[um_to_dbu $::strap_width] / 2}]
  set ends [dict create VSS [expr {[$box yMin] - [um_to_dbu [expr {$::halo_rows_below * $::row_height}]]}] \
    VDD [expr {[$box yMax] + [um_to_dbu [expr {$::halo_rows_above * $::row_height}]]}]]
  foreach name {VSS VDD} {
    set swire [new_swire $name]
    lassign [array_pin $name Metal1] left bottom right top
    set rail_y [expr {($bottom + $top) / 2}]
    foreach x [list [expr {[$box xMin] - [um_to_dbu $::strap_offset]}] [expr {[$box xMax] + [um_to_dbu $::strap_offset]}]] {
      if {$x < [$box xMin]} {
        odb::dbSBox_create $swire [layer Metal1] [expr {$x - $half}] $bottom [$box xMin] $top STRIPE
      } else {
        odb::dbSBox_create $swire [layer Metal1] [$box xMax] $bottom [expr {$x + $half}] $top STRIPE
      }
      set kit_y [kit_rail_at $name $x [dict get $ends $name]]
      set low [expr {min($rail_y, $kit_y) - ($top - $bottom) / 2}]
      set high [expr {max($rail_y, $kit_y) + ($top - $bottom) / 2}]
      odb::dbSBox_create $swire [layer Metal2] [expr {$x - $half}] $low [expr {$x + $half}] $high STRIPE
      strap_vias $swire $x $rail_y
      strap_vias $swire $x $kit_y
    }
  }
}

# vnw: the array's metal3 strap continued to the left edge of the die, where it is the block pin
proc vnw_line {} {
  set die [[ord::get_db_block] getDieArea]
  lassign [array_pin VNW Metal3] left bottom right top
  set swire [new_swire VNW]
  odb::dbSBox_create $swire [layer Metal3] [$die xMin] $bottom $left $top STRIPE
  block_pin VNW Metal3 [$die xMin] $bottom [expr {[$die xMin] + [um_to_dbu 1.0]}] $top
}

# vpw: one metal5 line across every bit's strap to the right edge of the die, where it is the block pin
proc vpw_line {} {
  set die [[ord::get_db_block] getDieArea]
  set box [[array_instance] getBBox]
  set y [expr {[$box yMin] + [um_to_dbu $::vpw_line_y]}]
  set half [expr {[um_to_dbu $::vpw_line_width] / 2}]
  set swire [new_swire VPW]
  set first {}
  for {set bit 0} {$bit < 8} {incr bit} {
    lassign [array_pin "VPW\[$bit\]" Metal4] left bottom right top
    if {$y - $half < $bottom || $y + $half > $top} {
      error "adder8: the vpw line misses the strap of bit $bit"
    }
    if {$first eq ""} {
      set first [expr {$left - $half}]
    }
    via $swire Via4_XX [expr {($left + $right) / 2}] $y
  }
  odb::dbSBox_create $swire [layer Metal5] $first [expr {$y - $half}] [$die xMax] [expr {$y + $half}] STRIPE
  block_pin VPW Metal5 [expr {[$die xMax] - [um_to_dbu 1.0]}] [expr {$y - $half}] [$die xMax] [expr {$y + $half}]
}

rail_straps
vnw_line
vpw_line
