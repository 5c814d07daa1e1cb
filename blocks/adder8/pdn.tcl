# the grid, then the array's bias nets, each a block pin of its own for the team to supply
source $::env(ADDER8_HOME)/grid.tcl

set block [ord::get_db_block]
foreach {name type} {VNW POWER VPW GROUND} {
  set net [$block findNet $name]
  if {$net == "NULL"} {
    set net [odb::dbNet_create $block $name]
  }
  $net setSpecial
  $net setSigType $type
  set bterm [odb::dbBTerm_create $net $name]
  $bterm setIoType INOUT
  $bterm setSigType $type
  $bterm setSpecial
}
add_global_connection -net VNW -pin_pattern {^VNW$} -power
add_global_connection -net VPW -pin_pattern {^VPW\[[0-9]+\]$} -ground
global_connect
