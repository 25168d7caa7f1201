read_lef $::env(TECH_LEF)
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}
read_verilog $::env(NETLIST)
link_design $::env(TOP)

set site_width 0.46
set row_height 2.38
set core_width [expr {$::env(SITES) * $site_width}]
set core_height [expr {$::env(ROWS) * $row_height}]
initialize_floorplan -site unitbu -additional_sites unitbu2 \
  -die_area [list 0 0 [expr {$core_width + 12 * $site_width}] [expr {$core_height + 2 * $row_height}]] \
  -core_area [list [expr {6 * $site_width}] $row_height [expr {$core_width + 6 * $site_width}] [expr {$core_height + $row_height}]]
tapcell -distance $::env(DISTANCE) -tapcell_master bu_tap -endcap_master bu_tap

set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] eq "bu_tap"} {
    lassign [$inst getLocation] x y
    puts "tap [expr {round(($x / double($dbu) - 6 * $site_width) / $site_width)}] [expr {round(($y / double($dbu) - $row_height) / $row_height)}]"
  }
}
