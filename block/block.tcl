proc setting {name} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    error "$name is not set, which make block sets"
  }
  return $::env($name)
}

proc lengths {name count} {
  set values [split [setting $name] ,]
  set positive [lmap value $values {expr {[string is double -strict $value] && $value > 0}}]
  if {[llength $values] != $count || 0 in $positive} {
    set wanted [expr {$count == 1 ? "a positive length" : "$count positive lengths joined by commas"}]
    error "$name is $::env($name), not $wanted in micrometres"
  }
  return $values
}

proc length {name} {
  return [lindex [lengths $name 1] 0]
}

proc count {name} {
  set value [setting $name]
  if {![string is integer -strict $value] || $value <= 0} {
    error "$name is $value, not a positive whole number"
  }
  return $value
}

# settings from make
set out [setting BLOCK_OUT]
set netlist [setting BLOCK_NETLIST]
set top [setting BLOCK_TOP]
set tech_lef [setting TECH_LEF]
set cell_lefs [setting CELL_LEFS]
set site_width [length SITE_WIDTH]
set row_height [length ROW_HEIGHT]
set rail_width [length RAIL_WIDTH]
set tap_pitch [length TAP_PITCH]
set layers {li1 met1 met2 met3 met4 met5}
foreach layer $layers {
  set tracks($layer) [lengths [string toupper $layer]_TRACKS 4]
}
set seed [count BLOCK_SEED]
set sites [count BLOCK_SITES]
set rows [count BLOCK_ROWS]

read_lef $tech_lef
foreach lef $cell_lefs {
  read_lef $lef
}
read_verilog $netlist
link_design $top

# floorplan, the core six sites and one row in from the die edge
set core_x [expr {6 * $site_width}]
set core_y $row_height
set core_width [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]
initialize_floorplan -site unitbu -additional_sites unitbu2 \
  -die_area [list 0 0 [expr {$core_width + 2 * $core_x}] [expr {$core_height + 2 * $core_y}]] \
  -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]

# tracks
foreach layer $layers {
  lassign $tracks($layer) x_offset x_pitch y_offset y_pitch
  make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}

# taps
# tapcell staggers alternate rows by the distance and repeats taps at twice it, so half the template's
# pitch keeps every row within it; bu_tap also closes each row end, where the stagger leaves a long reach
tapcell -distance [expr {$tap_pitch / 2.0}] -tapcell_master bu_tap -endcap_master bu_tap

# supply grid
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
add_global_connection -net VDDL -pin_pattern {^VPB$}
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VSS -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VDDL -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width $rail_width -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 9.2 -offset 2.3
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# placement
# where the cells need a higher density, the global placer raises the target to the least feasible one and warns (GPL-0302)
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
detailed_placement
filler_placement {bu_fill_2 bu_fill_1}
check_placement -verbose

# routing
set_routing_layers -signal met1-met3
global_route
detailed_route -or_seed $seed -output_drc $out/route_drc.rpt -verbose 1
if {[file size $out/route_drc.rpt] > 0} {
  error "detailed routing left violations, listed in $out/route_drc.rpt"
}
if {![design_is_routed]} {
  error "detailed routing left nets unrouted"
}

write_def $out/6_final.def
write_db $out/6_final.odb
