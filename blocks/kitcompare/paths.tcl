# openroad -exit blocks/kitcompare/paths.tcl, from the project root, as python3 -m sera.kitcompare runs it
# PATHS_DB, PATHS_SDC, PATHS_SPEF (empty for no wires), PATHS_LIBERTY (a list) and PATHS_OUT
foreach liberty $env(PATHS_LIBERTY) {
  read_liberty $liberty
}
read_db $env(PATHS_DB)
read_sdc $env(PATHS_SDC)
if {$env(PATHS_SPEF) ne ""} {
  read_spef $env(PATHS_SPEF)
}
set_propagated_clock [all_clocks]

# the launch edge is taken from the capture clock's waveform, so one clock on one edge
if {[llength [all_clocks]] != 1} {
  error "paths: [llength [all_clocks]] clocks, where one was expected"
}

set out [open $env(PATHS_OUT) w]
set block [ord::get_db_block]
set core [$block getCoreArea]
set units [$block getDefUnits]
puts $out [format "core %.4f" [expr {double([$core dx]) * [$core dy] / $units / $units}]]

set ends [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] \
  -path_delay max -group_path_count 10000 -endpoint_path_count 2 -unique_paths_to_endpoint]
if {[llength $ends] == 0} {
  error "paths: no path from a register to a register"
}
set worst ""
set most -1
foreach end $ends {
  set launch [[$end target_clk_edge] time]
  set points [get_property $end points]
  set start [get_property [lindex $points 0] pin]
  set stop [get_property [lindex $points end] pin]
  set total [expr {[$end data_arrival_time] - $launch + [$end margin]}]
  puts $out [format "path %s %s %.2f %.2f" [get_full_name $start] [get_full_name $stop] \
    [expr {([$end data_arrival_time] - $launch) * 1e12}] [expr {[$end margin] * 1e12}]]
  if {$total > $most} {
    set most $total
    set worst [list $start $stop]
  }
}
puts $out end
close $out

# the worst path again as report_checks prints it, for the bench to read back
report_checks -from [all_registers -clock_pins] -through [lindex $worst 0] -to [lindex $worst 1] \
  -path_delay max -digits 4 > $env(PATHS_OUT).rpt
