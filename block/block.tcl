set out $::env(BLOCK_OUT)

read_lef $::env(TECH_LEF)
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}
read_verilog block/bu_block.v
link_design bu_block

# floorplan of four rows, forty sites each
set site_width 0.46
set row_height 2.38
set core_x [expr {6 * $site_width}]
set core_y $row_height
set core_width [expr {40 * $site_width}]
set core_height [expr {4 * $row_height}]
initialize_floorplan -site unitbu -additional_sites unitbu2 \
  -die_area [list 0 0 [expr {$core_width + 2 * $core_x}] [expr {$core_height + 2 * $core_y}]] \
  -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]

# tracks
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# taps
# tapcell staggers alternate rows by the distance and repeats taps at twice it, so half the template's
# pitch keeps every row within it; bu_tap also closes each row end, where the stagger leaves a long reach
tapcell -distance [expr {$::env(TAP_PITCH) / 2.0}] -tapcell_master bu_tap -endcap_master bu_tap

# supply grid
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
add_global_connection -net VDDL -pin_pattern {^VPB$}
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VSS -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VDDL -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 9.2 -offset 2.3
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# placement
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
detailed_placement
filler_placement {bu_fill_2 bu_fill_1}
check_placement -verbose

# routing
set_routing_layers -signal met1-met3
global_route
detailed_route -or_seed $::env(BLOCK_SEED) -output_drc $out/route_drc.rpt -verbose 1
if {[file size $out/route_drc.rpt] > 0} {
  error "detailed routing left violations, listed in $out/route_drc.rpt"
}
if {![design_is_routed]} {
  error "detailed routing left nets unrouted"
}

write_def $out/6_final.def
write_db $out/6_final.odb
