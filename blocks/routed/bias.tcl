proc um_to_dbu {value} {
  return [expr {round($value * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

proc bias_net {name} {
  set block [ord::get_db_block]
  set net [$block findNet $name]
  if {$net == "NULL"} {
    error "bias: no net $name"
  }
  $net setSpecial
  return [odb::dbSWire_create $net ROUTED]
}

proc bias_pin {name layer x1 y1 x2 y2} {
  set block [ord::get_db_block]
  set bterm [$block findBTerm $name]
  if {$bterm == "NULL"} {
    error "bias: no port $name"
  }
  $bterm setSigType [[$bterm getNet] getSigType]
  $bterm setSpecial
  set pin [odb::dbBPin_create $bterm]
  odb::dbBox_create $pin $layer $x1 $y1 $x2 $y2
  $pin setPlacementStatus FIRM
}

proc bias_via {swire name x y} {
  set via [[ord::get_db_tech] findVia $name]
  if {$via == "NULL"} {
    error "bias: no via $name in the technology"
  }
  odb::dbSBox_create $swire $via $x $y STRIPE
}

# placed box of a master pin's shape on one layer; the rows hold only R0 and MX cells
proc pin_box {inst term layer} {
  set master [$inst getMaster]
  lassign [$inst getLocation] x y
  set orient [$inst getOrient]
  foreach mpin [[$master findMTerm $term] getMPins] {
    foreach geom [$mpin getGeometry] {
      if {[[$geom getTechLayer] getName] ne $layer} {
        continue
      }
      switch $orient {
        R0 {
          set bottom [expr {$y + [$geom yMin]}]
          set top [expr {$y + [$geom yMax]}]
        }
        MX {
          set bottom [expr {$y + [$master getHeight] - [$geom yMax]}]
          set top [expr {$y + [$master getHeight] - [$geom yMin]}]
        }
        default {
          error "bias: [$inst getName] is placed $orient, which the bias grids do not take"
        }
      }
      return [list [expr {$x + [$geom xMin]}] $bottom [expr {$x + [$geom xMax]}] $top]
    }
  }
  error "bias: [$inst getName] has no $term pin on $layer"
}

proc fed_row_box {} {
  global feed_row
  return [[lindex [[ord::get_db_block] getRows] $feed_row] getBBox]
}

proc in_fed_row {inst} {
  return [expr {[[$inst getBBox] yMin] == [[fed_row_box] yMin]}]
}

proc feed {} {
  global feed_instance
  set inst [[ord::get_db_block] findInst $feed_instance]
  if {$inst == "NULL"} {
    error "bias: no bias feed $feed_instance"
  }
  if {![in_fed_row $inst]} {
    error "bias: the bias feed $feed_instance is not in the fed row"
  }
  return $inst
}

# vnw: a metal4 stripe over each column of end caps, with a via3 onto the metal3 strap of every row but the
# fed row, whose strap takes vnw from a metal5 line through the bias feed
proc vnw_grid {} {
  global vnw_stripe_width vnw_line_width
  set block [ord::get_db_block]
  set tech [ord::get_db_tech]
  set metal4 [$tech findLayer Metal4]
  set swire [bias_net VNW]
  set half [expr {[um_to_dbu $vnw_stripe_width] / 2}]
  set core [$block getCoreArea]

  set columns [dict create]
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "sera_endcap"} {
      continue
    }
    set box [$inst getBBox]
    set x [expr {([$box xMin] + [$box xMax]) / 2}]
    dict lappend columns $x $inst
  }
  if {[dict size $columns] == 0} {
    error "bias: no end caps placed"
  }

  # one pin: the router takes no second pin on a port, and the rows' straps join the columns
  set pinned 0
  dict for {x insts} $columns {
    odb::dbSBox_create $swire $metal4 [expr {$x - $half}] 0 [expr {$x + $half}] [$core yMax] STRIPE
    foreach inst $insts {
      set strap [[$inst findITerm VNW] getBBox]
      if {[in_fed_row $inst]} {
        continue
      }
      bias_via $swire Via3_XX $x [expr {([$strap yMin] + [$strap yMax]) / 2}]
    }
    if {!$pinned} {
      bias_pin VNW $metal4 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {2 * $half}]
      set pinned 1
    }
  }

  # fed row: via4 from the left stripe onto a metal5 line that ends on the feed's metal5 pin
  set x [lindex [lsort -integer [dict keys $columns]] 0]
  lassign [pin_box [feed] VNW Metal5] pin_left pin_bottom pin_right pin_top
  set y [expr {($pin_bottom + $pin_top) / 2}]
  set line_half [expr {[um_to_dbu $vnw_line_width] / 2}]
  odb::dbSBox_create $swire [$tech findLayer Metal5] [expr {$x - $half}] [expr {$y - $line_half}] $pin_right \
    [expr {$y + $line_half}] STRIPE
  bias_via $swire Via4_XX $x $y
}

# vpw: a metal5 stripe through the middle of every row, with a via4 onto each cell's metal4 strap, and one
# topmetal1 strap down to a pin on the bottom edge. The fed row's metal5 line runs from the strap to the bias
# feed only, and a metal4 line across the row joins the feed's strap to every other strap of the row.
proc vpw_grid {} {
  global vpw_stripe_width vpw_strap_x vpw_strap_width vpw_row_line_y vpw_row_line_width
  set block [ord::get_db_block]
  set tech [ord::get_db_tech]
  set metal5 [$tech findLayer Metal5]
  set top [$tech findLayer TopMetal1]
  set swire [bias_net VPW]
  set half [expr {[um_to_dbu $vpw_stripe_width] / 2}]
  set core [$block getCoreArea]
  set strap_x [um_to_dbu $vpw_strap_x]
  set strap_half [expr {[um_to_dbu $vpw_strap_width] / 2}]

  set middles {}
  set feed [feed]
  set fed [fed_row_box]
  foreach row [$block getRows] {
    set box [$row getBBox]
    set y [expr {([$box yMin] + [$box yMax]) / 2}]
    if {[$box yMin] == [$fed yMin]} {
      set left [lindex [pin_box $feed VPW Metal5] 0]
      odb::dbSBox_create $swire $metal5 $left [expr {$y - $half}] [expr {$strap_x + $strap_half}] \
        [expr {$y + $half}] STRIPE
      bias_via $swire TopVia1EWNS $strap_x $y
      continue
    }
    lappend middles $y
    odb::dbSBox_create $swire $metal5 [$core xMin] [expr {$y - $half}] [$core xMax] [expr {$y + $half}] STRIPE
    bias_via $swire TopVia1EWNS $strap_x $y
  }

  # fed row: the metal4 line between its end caps
  set cap [[[ord::get_db] findMaster sera_endcap] getWidth]
  set line_y [expr {[$fed yMin] + [um_to_dbu $vpw_row_line_y]}]
  set line_half [expr {[um_to_dbu $vpw_row_line_width] / 2}]
  odb::dbSBox_create $swire [$tech findLayer Metal4] [expr {[$fed xMin] + $cap}] [expr {$line_y - $line_half}] \
    [expr {[$fed xMax] - $cap}] [expr {$line_y + $line_half}] STRIPE

  set reached 0
  set fed_cells 0
  foreach inst [$block getInsts] {
    set iterm [$inst findITerm VPW]
    if {$iterm == "NULL"} {
      continue
    }
    if {[in_fed_row $inst]} {
      lassign [pin_box $inst VPW Metal4] strap_left strap_bottom strap_right strap_top
      if {$strap_bottom >= $line_y - $line_half || $strap_top <= $line_y + $line_half} {
        error "bias: the metal4 line of the fed row misses the strap of [$inst getName]"
      }
      incr fed_cells
      continue
    }
    set strap [$iterm getBBox]
    set x [expr {([$strap xMin] + [$strap xMax]) / 2}]
    set hit 0
    foreach y $middles {
      if {$y > [$strap yMin] && $y < [$strap yMax]} {
        bias_via $swire Via4_XX $x $y
        set hit 1
      }
    }
    if {!$hit} {
      error "bias: no vpw stripe crosses the strap of [$inst getName]"
    }
    incr reached
  }
  odb::dbSBox_create $swire $top [expr {$strap_x - $strap_half}] 0 [expr {$strap_x + $strap_half}] [$core yMax] STRIPE
  bias_pin VPW $top [expr {$strap_x - $strap_half}] 0 [expr {$strap_x + $strap_half}] [expr {2 * $strap_half}]
  puts "bias: vpw reaches $reached cells through via4 and $fed_cells through the bias feed"
}

proc bias_grids {} {
  vnw_grid
  vpw_grid
}
