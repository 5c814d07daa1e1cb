# openroad -exit blocks/routed/timing.tcl, from the project root; writes into $env(TIMING_DIR)
# TIMING_CORNERS is a list of name, liberty, input rise and input fall (ns) for each corner,
# TIMING_LOAD the load on every output (pF)
set out $env(TIMING_DIR)
set corners $env(TIMING_CORNERS)
set load $env(TIMING_LOAD)
set rules $env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
source [file join [file dirname [info script]] parasitics.tcl]
file mkdir $out
set paths [open $out/paths.txt w]
puts $paths "parasitics openrcx [file tail $rules]"

# carry output of each slice
set carry_out {sera_fa_even_1 CON sera_fa_odd_1 CO sera_fa_mirror_1 CO}

# views
define_corners {*}[lmap {name liberty rise fall} $corners {set name}]
read_db build/block/sera_routed.odb
foreach {name liberty rise fall} $corners {
  read_liberty -corner $name $liberty
}
set_load $load [all_outputs]

proc edge_name {point} {
  set edge [$point edge]
  switch -- $edge {
    ^ { return rise }
    v { return fall }
  }
  error "timing: a path point has the edge '$edge'"
}

# one line a path end
proc record {corner analysis name args} {
  global out paths
  set ends [find_timing_paths -corner $corner -unconstrained {*}$args]
  if {[llength $ends] == 0} {
    error "timing: no path $name at $corner ($analysis, $args)"
  }
  foreach end $ends {
    set points [get_property $end points]
    set first [lindex $points 0]
    set last [lindex $points end]
    puts $paths [format "path %s %s %s %s %s %s %s %.1f" $corner $analysis $name \
      [get_full_name [get_property $first pin]] [edge_name $first] \
      [get_full_name [get_property $last pin]] [edge_name $last] \
      [expr {[get_property $last arrival] * 1e3}]]
  }
}

proc report_path {corner analysis name args} {
  global out
  set file [open $out/$corner.rpt a]
  puts $file "\n$analysis $name"
  close $file
  report_checks -corner $corner -unconstrained -fields {slew cap input_pins} -digits 4 {*}$args >> $out/$corner.rpt
}

proc carry_paths {analysis} {
  global corners
  foreach {name liberty rise fall} $corners {
    set_input_transition -rise $rise [all_inputs]
    set_input_transition -fall $fall [all_inputs]
    foreach edge {-rise_to -fall_to} {
      foreach {path from to} {ci-co ci co mci-mco mci mco} {
        record $name $analysis $path -from $from $edge $to
        report_path $name $analysis $path -from $from $edge $to
      }
    }
  }
}

# side inputs held
# a = 1 and b = 0 in every bit, as in the chain bench's delay run. The operand to carry arcs are disabled as
# well, because OpenSTA still merges their slews into the carry pins under case analysis alone.
proc hold {state} {
  global carry_out
  foreach {ports value} {a* 1 b* 0 ma* 1 mb* 0} {
    if {$state} {
      set_case_analysis $value [get_ports $ports]
    } else {
      unset_case_analysis [get_ports $ports]
    }
  }
  foreach instance [get_cells *] {
    set cell [get_property $instance ref_name]
    if {![dict exists $carry_out $cell]} {
      continue
    }
    foreach from {A B} {
      if {$state} {
        set_disable_timing -from $from -to [dict get $carry_out $cell] $instance
      } else {
        unset_disable_timing -from $from -to [dict get $carry_out $cell] $instance
      }
    }
  }
}

foreach {name liberty rise fall} $corners {
  file delete $out/$name.rpt
}

# carry paths without wires
hold 1
carry_paths unwired

# routed parasitics
routed_parasitics $rules $out/sera_routed.spef [lmap {name liberty rise fall} $corners {set name}] timing

# carry paths with wires
carry_paths held

# every input switching
hold 0
carry_paths free
foreach {name liberty rise fall} $corners {
  set_input_transition -rise $rise [all_inputs]
  set_input_transition -fall $fall [all_inputs]
  # Block paths start at the input ports, so that the output pin of a cell that has no Liberty yet starts no
  # untimed path of its own.
  foreach edge {-rise_to -fall_to} {
    record $name free block -from [all_inputs] $edge [all_outputs] -group_path_count 100 -endpoint_path_count 1
    report_path $name free block -from [all_inputs] $edge [all_outputs]
  }
}

puts $paths end
close $paths
