# sta -exit blocks/kitcompare/power.tcl, from the project root, as python3 -m sera.kitcompare runs it
# POWER_LIBERTY, POWER_NETLIST, POWER_TOP, POWER_SDC, POWER_SPEF (empty for no wires), POWER_VCD,
# POWER_SCOPE and POWER_OUT; one line of internal, switching, leakage and total power (W) an instance
read_liberty $env(POWER_LIBERTY)
read_verilog $env(POWER_NETLIST)
link_design $env(POWER_TOP)
read_sdc $env(POWER_SDC)
if {$env(POWER_SPEF) ne ""} {
  read_spef $env(POWER_SPEF)
}
read_vcd -scope $env(POWER_SCOPE) $env(POWER_VCD)

set scene [sta::cmd_scene]
set out [open $env(POWER_OUT) w]
foreach instance [get_cells *] {
  puts $out [concat power [get_full_name $instance] [sta::instance_power $instance $scene]]
}
puts $out end
close $out
