namespace eval bulvgen {
  # real pins and wire of each pass net, by net name, and the total that the command left on it
  variable measured
  array set measured {}
}
source [file join [file dirname [info script]] pass_outputs.tcl]

proc bulvgen::load {net} {
  set scene [sta::cmd_scene]
  return [list [$net pin_capacitance $scene max] [$net wire_capacitance $scene max]]
}

proc bulvgen::set_total {net target} {
  lassign [bulvgen::load $net] pins wire
  set load [expr {$pins + 2 * $wire}]
  set_load [sta::capacitance_sta_ui $load] $net

  # a port's -wire_load stays beside the net's own, so the net's share is corrected once
  lassign [bulvgen::load $net] pins wire
  set load [expr {$load + $target - $pins - $wire}]
  set_load [sta::capacitance_sta_ui $load] $net
  lassign [bulvgen::load $net] pins wire
  if {abs($pins + $wire - $target) > 1e-6 * $target} {
    error "bulvgen_pass_loads: net [get_full_name $net] holds [expr {($pins + $wire) * 1e15}] fF, not [expr {$target * 1e15}] fF"
  }
}

proc bulvgen_pass_loads {} {
  if {![sta::network_is_linked]} {
    error "bulvgen_pass_loads: link the design first"
  }

  # pass outputs of every decoder instance
  set nets {}
  foreach instance [get_cells -hierarchical *] {
    set cell [get_property $instance ref_name]
    if {![dict exists $bulvgen::pass_outputs $cell]} {
      continue
    }
    if {[$instance liberty_cell] eq "NULL"} {
      error "bulvgen_pass_loads: instance [get_full_name $instance] of $cell has no Liberty; read the library's Liberty before link_design"
    }
    dict for {port limit} [dict get $bulvgen::pass_outputs $cell] {
      set pin [$instance find_pin $port]
      if {$pin eq "NULL" || [$pin net] eq "NULL"} {
        continue
      }
      set net [[$pin net] highest_connected_net]
      dict set nets [get_full_name $net] [list $net $limit]
    }
  }
  if {[dict size $nets] == 0} {
    puts "bulvgen_pass_loads: the design has no connected pass output of [join [dict keys $bulvgen::pass_outputs] { or }]"
    return {}
  }

  # a net whose total is still the one this command left keeps its first measurement
  set over {}
  dict for {name found} $nets {
    lassign $found net limit
    lassign [bulvgen::load $net] pins wire
    if {[info exists bulvgen::measured($name)]} {
      lassign $bulvgen::measured($name) real_pins real_wire left
      if {abs($pins + $wire - $left) <= 1e-6 * $left} {
        set pins $real_pins
        set wire $real_wire
      }
    }
    set real [expr {$pins + $wire}]
    bulvgen::set_total $net [expr {2 * $real}]
    set bulvgen::measured($name) [list $pins $wire [expr {2 * $real}]]

    # capacitances are held in single precision, so a load within its resolution of the limit is at the limit
    if {$real > $limit * (1 + 1e-6)} {
      puts [format "bulvgen_pass_loads: net %s real load %.3f fF over the limit of %.3f fF" $name [expr {$real * 1e15}] [expr {$limit * 1e15}]]
      lappend over $name
    }
  }
  puts [format "bulvgen_pass_loads: %d pass output nets set to twice their real load, %d over the limit" [dict size $nets] [llength $over]]
  return $over
}
