# array fixed at R0, so that its lower guard band faces the rows below and its upper one the rows above
source $::env(ADDER8_HOME)/floorplan.tcl

set inst [array_instance]
lassign [array_origin] x y
$inst setOrient R0
$inst setLocation $x $y
$inst setPlacementStatus FIRM
puts "adder8: [$inst getName] placed at [expr {$x / 1000.0}] [expr {$y / 1000.0}] R0"
