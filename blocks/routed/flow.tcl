# openroad -exit blocks/routed/flow.tcl, from the project root; writes into $env(BLOCK_DIR)
set out $env(BLOCK_DIR)
set kit $env(PDK_ROOT)/ihp-sg13g2
source blocks/routed/config.tcl
source blocks/routed/bias.tcl

# views
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef cells/sera_slice.lef
foreach lef [lsort [glob cells/sera_*/sera_*.lef]] {
  read_lef $lef
}
read_liberty lib/sera_typ_1p20V_25C.lib
read_verilog blocks/routed/routed.v
link_design sera_routed

# floorplan
set site_width 1.44
set row_height 7.56
set core_width [expr {$row_sites * $site_width}]
set core_height [expr {$rows * $row_height}]
initialize_floorplan -site sera_slice \
  -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
# metal2 and metal4 on the cells' 0.48 um pin grid, metal3 and metal5 on the 0.42 um row grid
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# end caps and supplies
tapcell -endcap_master sera_endcap -endcap_prefix endcap_
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VNW -pin_pattern {^VNW$} -power
add_global_connection -net VPW -pin_pattern {^VPW$} -ground
global_connect

# fixed spacers
# One of each width is fixed beside the left end cap of a row before placement, because filler_placement
# uses only the widths that the gaps need. detailed_placement then warns DPL-0037 about these spacers and
# leaves them where they are.
set block [ord::get_db_block]
set row [lindex [$block getRows] $spacer_row]
set x [expr {[[$row getBBox] xMin] + [[[ord::get_db] findMaster sera_endcap] getWidth]}]
foreach name $fixed_spacers {
  set inst [$block findInst $name]
  $inst setOrient [$row getOrient]
  $inst setLocation $x [[$row getBBox] yMin]
  $inst setPlacementStatus FIRM
  set x [expr {$x + [[$inst getMaster] getWidth]}]
}

# bias feed against the left end cap of the fed row
set row [lindex [$block getRows] $feed_row]
set inst [$block findInst $feed_instance]
$inst setOrient [$row getOrient]
$inst setLocation [expr {[[$row getBBox] xMin] + [[[ord::get_db] findMaster sera_endcap] getWidth]}] \
  [[$row getBBox] yMin]
$inst setPlacementStatus FIRM

# placement
global_placement -density $density -skip_io
detailed_placement
filler_placement {sera_spacer_4 sera_spacer_2 sera_spacer_1}
check_placement

# vdd and vss: the cells' metal1 rails, joined at the row ends by a ring outside the core, because a via
# stack onto a rail inside the core comes within M2.b of the slices' own metal2
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_ring -grid core -layers {Metal3 Metal4} -widths $ring_width -spacings $ring_spacing \
  -core_offsets $ring_offset -extend_to_boundary
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal3 Metal4}
pdngen

# vnw and vpw
bias_grids

# signal pins, once the supply and bias nets are special
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 5 -min_distance 1.44 \
  -exclude left:* -exclude right:*

# routing
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -or_seed 1 -output_drc $out/route_drc.rpt

write_db $out/sera_routed.odb
write_def $out/sera_routed.def
write_verilog $out/sera_routed.v
report_design_area
