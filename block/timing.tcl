# a cap on the paths enumerated per endpoint, so that the worst of each check kind is among them
set path_cap 1000

proc fail {message} {
  puts "warden_timing error: $message"
  exit 1
}

# the Tcl API gives seconds, and every time printed is in ns
proc ns {seconds} {
  return [format %.9f [sta::time_sta_ui $seconds]]
}

proc edge_name {edge} {
  if {$edge eq "^"} { return rise }
  if {$edge eq "v"} { return fall }
  fail "unknown transition $edge"
}

proc domino_cells {} {
  set found {}
  foreach cell [get_cells -hierarchical *] {
    if {[string match DOM_* [get_property $cell ref_name]] || [string match SDOM_* [get_property $cell ref_name]]} {
      lappend found $cell
    }
  }
  return [sta::sort_by_full_name $found]
}

proc clock_pin {cell} {
  return [get_pins -of_objects $cell -filter "lib_pin_name == CLK"]
}

proc data_pins {cell} {
  set found {}
  foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
    if {[get_property $pin lib_pin_name] ne "CLK"} {
      lappend found $pin
    }
  }
  return [sta::sort_by_full_name $found]
}

# the cell that drives a pin's net, port for a top-level input, none for an undriven net
proc driver_of {pin} {
  set drivers {}
  set iterator [$pin connected_pin_iterator]
  while {[$iterator has_next]} {
    set other [$iterator next]
    if {[$other is_driver]} {
      if {[$other is_top_level_port]} {
        lappend drivers port
      } else {
        lappend drivers [get_property [$other instance] ref_name]
      }
    }
  }
  $iterator finish
  if {$drivers eq {}} { return none }
  return [join [lsort -unique $drivers] ,]
}

# every path at a pin for one transition and min or max: its source edge, arrival and whether a clock
# launched it; the tag's text is the one place the Tcl API tells an unclocked path
proc pin_paths {pin edge min_max} {
  set found {}
  foreach vertex [$pin vertices] {
    set iterator [$vertex path_iterator $edge $min_max]
    while {[$iterator has_next]} {
      set path [$iterator next]
      set start [$path start_path]
      set launch clocked
      if {[string match {* unclocked *} "[$path tag] "]} { set launch unclocked }
      lappend found [list [edge_name [$start edge]] [ns [$path arrival]] $launch]
    }
    $iterator finish
  }
  return $found
}

proc print_clocks {} {
  foreach clock [sta::sort_by_name [all_clocks]] {
    set waveform [$clock waveform]
    if {[llength $waveform] != 2} {
      fail "clock [get_name $clock] has [llength $waveform] edges; only one pulse a period is timed"
    }
    puts "clock [get_name $clock] period [ns [$clock period]] rise [ns [lindex $waveform 0]]\
      fall [ns [lindex $waveform 1]]"
  }
}

proc print_checks {path_cap} {
  puts "section checks"
  set ends [find_timing_paths -path_delay min_max -group_path_count 100000000 \
              -endpoint_path_count $path_cap]
  set counts [dict create]
  foreach end $ends {
    set role [string map {" " _} [$end check_role]]
    set endpoint [get_full_name [$end pin]]
    set clock_path [$end target_clk_path]
    if {$clock_path eq "NULL"} {
      set clock none
    } else {
      set clock [edge_name [$clock_path edge]]
    }
    puts "check $role [$end min_max] $endpoint data [edge_name [$end end_transition]] clock $clock\
      start [get_full_name [get_property $end startpoint]] slack [ns [$end slack]]"
    dict incr counts "$endpoint [$end min_max]"
  }
  dict for {key count} $counts {
    if {$count >= $path_cap} {
      puts "path_cap_reached $key"
    }
  }
  puts "end checks"
}

proc print_pulse_widths {} {
  puts "section pulse_widths"
  report_check_types -min_pulse_width -verbose -max_count 100000000 -digits 9
  puts "end pulse_widths"
}

proc print_domino_clocks {} {
  puts "section domino_clocks"
  foreach cell [domino_cells] {
    set cell_name [get_property $cell ref_name]
    set pin [clock_pin $cell]
    set name [get_full_name $pin]
    set clocks [sta::sort_by_name [get_property $pin clocks]]
    puts "clocks $name $cell_name [llength $clocks] [join [lmap clock $clocks {get_name $clock}] " "]"
    foreach edge {rise fall} {
      foreach min_max {min max} {
        set slew [get_property $pin slew_${min_max}_${edge}]
        foreach path [pin_paths $pin $edge $min_max] {
          lassign $path source arrival launch
          puts "arrival $name $edge $min_max source $source at $arrival $launch slew $slew"
        }
      }
    }
  }
  puts "end domino_clocks"
}

proc print_domino_inputs {} {
  puts "section domino_inputs"
  foreach cell [domino_cells] {
    set cell_name [get_property $cell ref_name]
    foreach pin [data_pins $cell] {
      set name [get_full_name $pin]
      set arrivals {}
      foreach min_max {min max} {
        foreach path [pin_paths $pin fall $min_max] {
          lappend arrivals "$min_max [lindex $path 1] [lindex $path 2]"
        }
      }
      puts "input $name $cell_name driver [driver_of $pin] slew [get_property $pin slew_min_fall]\
        [get_property $pin slew_max_fall]"
      foreach arrival $arrivals {
        puts "fall $name $arrival"
      }
    }
  }
  puts "end domino_inputs"
}

proc print_parasitics {} {
  puts "section parasitics"
  report_parasitic_annotation -report_unannotated
  puts "end parasitics"
}

# python -m warden.timing gives the inputs in the environment and reads what is printed here
foreach name {WARDEN_CORNER WARDEN_LIBERTY WARDEN_NETLIST WARDEN_TOP WARDEN_SDC WARDEN_SPEF} {
  if {![info exists env($name)] || $env($name) eq ""} {
    fail "$name is not set"
  }
}
foreach name {WARDEN_LIBERTY WARDEN_NETLIST WARDEN_SDC WARDEN_SPEF} {
  if {![file isfile $env($name)] || ![file readable $env($name)]} {
    fail "cannot read $name $env($name)"
  }
}

puts "warden_timing begin $env(WARDEN_CORNER)"
if {[catch {
  read_liberty $env(WARDEN_LIBERTY)
  read_verilog $env(WARDEN_NETLIST)
  if {![link_design $env(WARDEN_TOP)]} {
    fail "cannot link $env(WARDEN_TOP)"
  }
  read_sdc $env(WARDEN_SDC)
  read_spef $env(WARDEN_SPEF)
  set_propagated_clock [all_clocks]
  # arrivals are read from the graph below, so the timing is brought up to date first
  sta::find_timing_cmd 1
  print_clocks
  print_checks $path_cap
  print_pulse_widths
  print_domino_clocks
  print_domino_inputs
  print_parasitics
} message]} {
  fail [string map {"\n" " "} $message]
}
puts "warden_timing end $env(WARDEN_CORNER)"
