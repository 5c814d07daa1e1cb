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

# vnw: a metal4 stripe over each column of end caps, with a via3 onto the metal3 strap of every row
proc vnw_grid {} {
  global vnw_stripe_width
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
      bias_via $swire Via3_XX $x [expr {([$strap yMin] + [$strap yMax]) / 2}]
    }
    if {!$pinned} {
      bias_pin VNW $metal4 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {2 * $half}]
      set pinned 1
    }
  }
}

# vpw: a metal5 stripe through the middle of every row, with a via4 onto each cell's metal4 strap,
# and one topmetal1 strap down to a pin on the bottom edge
proc vpw_grid {} {
  global vpw_stripe_width vpw_strap_x vpw_strap_width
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
  foreach row [$block getRows] {
    set box [$row getBBox]
    set y [expr {([$box yMin] + [$box yMax]) / 2}]
    lappend middles $y
    odb::dbSBox_create $swire $metal5 [$core xMin] [expr {$y - $half}] [$core xMax] [expr {$y + $half}] STRIPE
    bias_via $swire TopVia1EWNS $strap_x $y
  }

  set reached 0
  foreach inst [$block getInsts] {
    set iterm [$inst findITerm VPW]
    if {$iterm == "NULL"} {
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
  puts "bias: vpw reaches $reached cells"
}

proc bias_grids {} {
  vnw_grid
  vpw_grid
}
