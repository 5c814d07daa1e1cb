# openroad -exit blocks/routed/adder.tcl, from the project root; writes into $env(TIMING_DIR)
set out $env(TIMING_DIR)
set corner $env(TIMING_CORNER)
set rules $env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
source [file join [file dirname [info script]] parasitics.tcl]
file mkdir $out
set paths [open $out/paths.txt w]
puts $paths "parasitics openrcx [file tail $rules]"

# views
define_corners $corner
read_db build/block/sera_routed.odb
read_liberty -corner $corner $env(TIMING_LIBERTY)
read_liberty -corner $corner $env(TIMING_DRIVER_LIBERTY)

# drivers and loads of the chain bench, in ns and pF
set_load $env(TIMING_LOAD) [all_outputs]
set_driving_cell -lib_cell $env(TIMING_DRIVER) -pin Y \
  -input_transition_rise $env(TIMING_DRIVER_EDGE) -input_transition_fall $env(TIMING_DRIVER_EDGE) [all_inputs]

# alternating adder add0 to add7
set inputs [get_ports {a[*] b[*] ci}]
set outputs [get_ports {s[*] co}]
if {[llength $inputs] != 17 || [llength $outputs] != 9} {
  error "adder: [llength $inputs] inputs and [llength $outputs] outputs, not 17 and 9"
}

proc edge_name {point} {
  set edge [$point edge]
  switch -- $edge {
    ^ { return rise }
    v { return fall }
  }
  error "adder: a path point has the edge '$edge'"
}

# one line a path end, timed from the first slice pin
# The driver's own delay sits between the port and that pin, so it is left out here and in the simulation.
proc record {analysis name to} {
  global corner inputs paths out
  foreach edge {-rise_to -fall_to} {
    set ends [find_timing_paths -unconstrained -from $inputs $edge $to -group_path_count 100 -endpoint_path_count 1]
    if {[llength $ends] == 0} {
      error "adder: no $analysis path $edge $name"
    }
    foreach end $ends {
      set points [get_property $end points]
      set first [lindex $points 0]
      set entry [lindex $points 1]
      set last [lindex $points end]
      set pin [get_full_name [get_property $entry pin]]
      if {[string first / $pin] < 0} {
        error "adder: the path from [get_full_name [get_property $first pin]] enters no slice, it reaches $pin"
      }
      set slew [get_property [get_pins $pin] slew_max_[edge_name $entry]]
      puts $paths [format "path %s %s alt8 %s %s %s %s %.1f %.1f" $corner $analysis \
        [get_full_name [get_property $first pin]] [edge_name $first] \
        [get_full_name [get_property $last pin]] [edge_name $last] \
        [expr {([get_property $last arrival] - [get_property $entry arrival]) * 1e3}] [expr {$slew * 1e3}]]
    }
    set file [open $out/$corner.rpt a]
    puts $file "\n$analysis $name $edge"
    close $file
    report_checks -unconstrained -from $inputs $edge $to -group_path_count 100 -endpoint_path_count 1 \
      -fields {slew cap input_pins} -digits 4 >> $out/$corner.rpt
  }
}

file delete $out/$corner.rpt

# every output without wires
foreach port $outputs {
  record unwired [get_full_name $port] $port
}

# routed parasitics
routed_parasitics $rules $out/sera_routed.spef [list $corner] adder

# every output with wires
record routed outputs $outputs

puts $paths end
close $paths
