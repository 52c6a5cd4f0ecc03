# one corner per process, started by flank_quad.blocksta

proc need_env {name} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "blocksta: environment variable $name is not set"
  }
  return $::env($name)
}

proc need_file {path} {
  if { ![file isfile $path] } {
    error "blocksta: file not found: $path"
  }
  return $path
}

# corners
# The kit has no slow Liberty at -40 C, so ss_m40 pairs our slow -40 C views with the kit's slow 125 C cells.
# The period is the block clock of the corner's point, which flank_quad.blocksta reads from
# benches/block_clocks.toml.
set corners {
  tt     {kit sg13g2_stdcell_typ_1p20V_25C.lib}
  ss     {kit sg13g2_stdcell_slow_1p08V_125C.lib}
  ss_m40 {kit sg13g2_stdcell_slow_1p08V_125C.lib}
}
set non_sequential_roles {{non-sequential setup} {non-sequential hold}}
set path_limit 10000

set project [file normalize [file join [file dirname [info script]] ..]]
set pdk_root [need_env PDK_ROOT]
set corner [need_env BLOCKSTA_CORNER]
set results [need_env BLOCKSTA_RESULTS]
set spef [need_file [need_env BLOCKSTA_SPEF]]
if { ![dict exists $corners $corner] } {
  error "blocksta: unknown corner $corner, expected one of [dict keys $corners]"
}
set kit_lib [need_file [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib [dict get $corners $corner kit]]]
set our_lib [need_file [file join $project views lib $corner flank_quad_$corner.lib]]
set netlist [need_file [file join $results 6_final.v]]
set sdc [need_file [file join $project block constraint.sdc]]

# Paths are printed inside the project relative to it and inside the kit from $PDK_ROOT.
proc shown {path} {
  set path [file normalize $path]
  foreach {root name} [list $::project "" [file normalize $::pdk_root] {$PDK_ROOT/}] {
    if { [string first "$root/" $path] == 0 } {
      return "$name[string range $path [expr {[string length $root] + 1}] end]"
    }
  }
  return $path
}

# with_output_to_variable runs its body in its own scope and swallows errors, so reports are captured here
proc captured {args} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $args} message]
  set text [sta::redirect_string_end]
  if { $failed } {
    error $message
  }
  return $text
}

proc transition {edge} {
  return [expr {$edge eq "^" ? "rise" : "fall"}]
}

# Lines such as "(p3 ^) r 5.6478:5.6486 f ---:---" become a dict from clock edge to
# {rise {min max} fall {min max}}; a missing arrival is "".
proc edge_arrivals {pin} {
  set text [string trim [captured report_arrival -digits 6 $pin]]
  set pin [get_full_name $pin]
  if { $text eq "" } {
    error "blocksta: OpenSTA reports no arrival at $pin"
  }
  set arrivals {}
  foreach line [split $text "\n"] {
    set line [string trim $line]
    if { ![regexp {^\((\S+) ([\^v])\) r (\S+):(\S+) f (\S+):(\S+)$} $line -> clock edge rmin rmax fmin fmax] } {
      error "blocksta: cannot read the arrival line \"$line\" of $pin"
    }
    set values {}
    foreach value [list $rmin $rmax $fmin $fmax] {
      lappend values [expr {$value eq "---" ? "" : $value}]
    }
    dict set arrivals "$clock $edge" [dict create rise [lrange $values 0 1] fall [lrange $values 2 3]]
  }
  return $arrivals
}

# The one clock edge that reaches a pin with the given transition, as {clock edge {min max}}.
proc clock_edge_at {pin pin_transition} {
  set found {}
  dict for {key values} [edge_arrivals $pin] {
    set times [dict get $values $pin_transition]
    if { [lindex $times 0] ne "" } {
      lappend found [concat $key [list $times]]
    }
  }
  if { [llength $found] != 1 } {
    error "blocksta: expected one clock edge with a $pin_transition at [get_full_name $pin], found [llength $found]"
  }
  return [lindex $found 0]
}

# Latest arrival of one clock edge at a clock pin, whichever transition it makes there.
proc clock_arrival {pin clock edge} {
  set arrivals [edge_arrivals $pin]
  set pin [get_full_name $pin]
  if { ![dict exists $arrivals "$clock $edge"] } {
    error "blocksta: clock $clock $edge does not reach $pin"
  }
  set times {}
  foreach pin_transition {rise fall} {
    set late [lindex [dict get $arrivals "$clock $edge" $pin_transition] 1]
    if { $late ne "" } {
      lappend times $late
    }
  }
  if { [llength $times] != 1 } {
    error "blocksta: clock $clock $edge reaches $pin with [llength $times] transitions, expected one"
  }
  return [lindex $times 0]
}

# Ideal time of a clock edge within the first period, from the clock's waveform.
proc ideal_edge_time {clock edge} {
  set waveform [[get_clocks $clock] waveform]
  return [expr {[lindex $waveform [expr {$edge eq "^" ? 0 : 1}]] * 1e9}]
}

# Non-sequential check arcs at a pin as {reference_pin reference_edge data_edge constraint}.
proc non_sequential_arcs {pin} {
  set found {}
  foreach vertex [$pin vertices] {
    set iter [$vertex in_edge_iterator]
    while { [$iter has_next] } {
      set edge [$iter next]
      if { [$edge role] ne "non-sequential setup" } {
        continue
      }
      set reference [[$edge from] pin]
      foreach arc [$edge timing_arcs] {
        lassign [$edge arc_delay_strings $arc 0 6] low high
        lappend found [list $reference [$arc from_edge] [$arc to_edge] $high]
      }
    }
    $iter finish
  }
  return $found
}

# Worst slack of each check role among the path ends. The ends are freed by the next search, so they
# are read before any other timing query.
proc worst_by_role {ends} {
  set worst {}
  foreach end $ends {
    set role [$end check_role]
    set slack [get_property $end slack]
    if { ![dict exists $worst $role] || $slack < [lindex [dict get $worst $role] 0] } {
      dict set worst $role [list $slack [get_full_name [$end pin]]]
    }
  }
  return $worst
}

proc find_ends {args} {
  set ends [find_timing_paths {*}$args -group_path_count $::path_limit -endpoint_path_count $::path_limit]
  if { [llength $ends] >= $::path_limit } {
    error "blocksta: $::path_limit path ends for find_timing_paths $args, so some may be missing"
  }
  return $ends
}

# The data launched by one clock edge and checked by one non-sequential arc, one entry per path as
# {launch_pin launch_time arrival opensta_slack}. The path's pins run from the endpoint back to the
# clock source, and the first of them on the launching clock's network is where the edge launched
# the data. A path from an input port has no such pin, and its edge is the ideal one.
proc launches {pin clock edge reference data_edge constraint} {
  set from [expr {$edge eq "^" ? "-rise_from" : "-fall_from"}]

  # Path ends die with the next timing query, so everything is read from them first. Pins live on.
  set paths {}
  foreach end [find_ends $from [get_clocks $clock] -to $pin -path_delay max] {
    if { [$end check_role] ne "non-sequential setup" || [$end end_transition] ne $data_edge
         || [get_full_name [[$end target_clk_path] pin]] ne [get_full_name $reference] } {
      continue
    }
    if { abs([$end margin] * 1e9 - $constraint) > 1e-5 } {
      error "blocksta: OpenSTA's margin [expr {[$end margin] * 1e9}] at $pin is not the Liberty constraint $constraint"
    }
    lappend paths [list [[$end path] pins] \
                     [expr {[$end data_arrival_time] * 1e9}] [get_property $end slack]]
  }

  set found {}
  foreach path $paths {
    lassign $path pins arrival opensta_slack
    set launch_pin ""
    foreach step $pins {
      if { [lsearch -exact [lmap item [get_property $step clocks] {get_name $item}] $clock] >= 0 } {
        set launch_pin $step
        break
      }
    }
    if { $launch_pin eq "" } {
      set launch_pin [lindex $pins end]
      set launch [ideal_edge_time $clock $edge]
    } else {
      set launch [clock_arrival $launch_pin $clock $edge]
    }
    lappend found [list [get_full_name $launch_pin] $launch $arrival $opensta_slack]
  }
  return $found
}

# A data edge is checked against the first occurrence of the reference edge after the edge that
# launched it. OpenSTA 3.1.0 puts the reference edge of a non-sequential check at time 0 plus its
# latency, wherever the edge lies in the waveform, and never moves it to a later cycle, so its own
# figure is printed beside ours and not used.
proc first_after {reference launch period} {
  set cycles [expr {int(floor(($launch - $reference) / $period)) + 1}]
  return [expr {$reference + $cycles * $period}]
}

# design
set_cmd_units -time ns -capacitance pF -resistance kOhm -distance um
read_liberty $kit_lib
read_liberty $our_lib
set our_libraries [get_libs flank_quad_*]
if { [llength $our_libraries] != 1 } {
  error "blocksta: expected one flank_quad library, found [llength $our_libraries]"
}
set our_library [get_name [lindex $our_libraries 0]]
read_verilog $netlist
link_design fq_block
read_spef $spef
set clk_period [need_env BLOCKSTA_PERIOD]
if { ![string is double -strict $clk_period] || $clk_period <= 0 } {
  error "blocksta: BLOCKSTA_PERIOD must be a positive number of ns, not \"$clk_period\""
}
source $sdc
set_propagated_clock [all_clocks]

# Precharge is a preset arc in our Liberty, and OpenSTA times preset and clear arcs only when asked.
# Without them the precharge edges of the dynamic nets, and the holds they end, go untimed. The kit
# flops' reset arcs stay off, as OpenSTA has them by default: asserting rst_n changes the LFSR at
# any moment, and its release is timed by the recovery and removal checks.
set sta_preset_clear_arcs_enabled 1
foreach instance [get_cells *] {
  set library [get_name [[get_lib_cells -of_objects $instance] liberty_library]]
  if { $library eq $our_library } {
    continue
  }
  foreach pin [get_pins -of_objects $instance] {
    foreach vertex [$pin vertices] {
      set iter [$vertex in_edge_iterator]
      while { [$iter has_next] } {
        set edge [$iter next]
        if { [$edge role] eq "Reg Set/Clr" } {
          set_disable_timing -from [get_property [[$edge from] pin] lib_pin_name] \
            -to [get_property [[$edge to] pin] lib_pin_name] $instance
        }
      }
      $iter finish
    }
  }
}

# clocks
sta::update_generated_clks
set clock_lines {}
foreach clock [lmap item [all_clocks] {get_name $item}] {
  set period [get_property [get_clocks $clock] period]
  if { abs($period - $clk_period) > 1e-4 } {
    error "blocksta: clock $clock has period $period, expected $clk_period"
  }
  lappend clock_lines "clock $clock [format %.4f $period] [format %.4f [ideal_edge_time $clock ^]]\
                       [format %.4f [ideal_edge_time $clock v]]"
}

# reports
puts "== corner $corner, clock period $clk_period ns"
report_clock_properties
puts "== check_setup"
set setup_report [string trim [captured check_setup -verbose]]
puts $setup_report
set setup_warnings [llength [lsearch -all -not -exact [split $setup_report "\n"] ""]]
puts "== parasitic annotation"
set annotation [captured report_parasitic_annotation -report_unannotated]
puts $annotation
if { ![regexp {Found (\d+) unannotated drivers\.\n((?:\s+\S+\n)*)Found (\d+) partially unannotated drivers\.} \
         $annotation -> listed drivers partial] } {
  error "blocksta: cannot read the parasitic annotation report"
}
if { [llength $drivers] != $listed } {
  error "blocksta: the parasitic annotation report lists [llength $drivers] of $listed unannotated drivers"
}

# Clock tree synthesis leaves dummy loads whose outputs reach no net, so those drivers have nothing to annotate
set unannotated 0
foreach driver $drivers {
  set pin [get_pins -quiet $driver]
  if { $pin eq "" || [$pin net] ne "NULL" } {
    incr unannotated
  }
}

# path groups
set groups {}
set opensta {}
foreach group [sta::path_group_names] {
  set setup [worst_by_role [find_ends -path_group [list $group] -path_delay max]]
  set hold [worst_by_role [find_ends -path_group [list $group] -path_delay min]]
  foreach role $non_sequential_roles {
    foreach roles [list $setup $hold] {
      if { [dict exists $roles $role] } {
        lappend opensta [list $group $role {*}[dict get $roles $role]]
      }
    }
    set setup [dict remove $setup $role]
    set hold [dict remove $hold $role]
  }
  if { $setup eq {} && $hold eq {} } {
    continue
  }
  puts "== path group $group"
  report_checks -path_group [list $group] -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
  report_checks -path_group [list $group] -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
  lappend groups [list [string map {" " _} $group] $setup $hold]
}

# dynamic gate inputs
set gates {}
set launch_lines {}
set reference_lines {}
foreach pin [get_pins */*] {
  set arcs [non_sequential_arcs $pin]
  if { $arcs eq {} } {
    continue
  }
  set name [get_full_name $pin]
  set net_drivers {}
  foreach candidate [get_pins -of_objects [get_nets -of_objects $pin]] {
    if { [get_property $candidate direction] eq "output" } {
      lappend net_drivers $candidate
    }
  }
  if { [llength $net_drivers] != 1 } {
    error "blocksta: $name has [llength $net_drivers] drivers, expected one"
  }
  set driver [lindex $net_drivers 0]
  set driver_library [get_name [[get_lib_cells -of_objects [get_cells -of_objects $driver]] liberty_library]]
  set kind [expr {$driver_library eq $our_library ? "dynamic" : "static"}]
  foreach arc $arcs {
    lassign $arc reference reference_edge data_edge constraint
    lassign [clock_edge_at $reference [transition $reference_edge]] clock edge times
    set early [lindex $times 0]
    set period [get_property [get_clocks $clock] period]
    set ideal [ideal_edge_time $clock $edge]
    lappend reference_lines "reference $name [get_full_name $reference] $clock $edge [format %.4f $ideal] [format %.4f $early]"

    # every clock edge that brings the checked transition to the pin, and its paths
    set worst ""
    set opensta_worst ""
    dict for {key values} [edge_arrivals $pin] {
      if { [lindex [dict get $values [transition $data_edge]] 1] eq "" } {
        continue
      }
      lassign $key launch_clock launch_edge
      set paths [launches $name $launch_clock $launch_edge $reference $data_edge $constraint]
      if { $paths eq {} } {
        error "blocksta: $name has an arrival from $launch_clock $launch_edge but no path end for its check"
      }
      foreach path $paths {
        lassign $path launch_pin launch arrival opensta_slack
        set occurrence [first_after $early $launch $period]
        set slack [expr {$occurrence - $constraint - $arrival}]
        lappend launch_lines "launch $name [transition $data_edge] $launch_clock $launch_edge $launch_pin [format %.4f $launch]\
                              [format %.4f $arrival] [format %.4f $occurrence] [format %.4f $constraint]\
                              [format %.4f $slack] [format %.4f $opensta_slack]"
        if { $worst eq "" || $slack < $worst } {
          set worst $slack
        }
        if { $opensta_worst eq "" || $opensta_slack < $opensta_worst } {
          set opensta_worst $opensta_slack
        }
      }
    }
    if { $worst eq "" } {
      error "blocksta: no data reaches $name with a [transition $data_edge]"
    }
    lappend gates "gate $name [transition $data_edge] $kind [get_full_name $driver] [get_full_name $reference] $clock $edge [format %.4f $constraint]\
                   [format %.4f $worst] [format %.4f $opensta_worst]"
  }
}

foreach pin [lsort -unique [lmap line $gates {lindex $line 1}]] {
  puts "== gate input $pin"
  report_arrival -digits 4 $pin
  report_checks -to $pin -path_delay max -format full_clock_expanded -digits 4 -group_path_count 20 \
    -endpoint_path_count 20
}

# summary
puts "blocksta begin"
puts "corner $corner"
puts "period [format %.4f $clk_period]"
puts "liberty [shown $kit_lib]"
puts "liberty [shown $our_lib]"
puts "spef [shown $spef]"
puts "unannotated $unannotated $partial"
puts "check_setup $setup_warnings"
foreach line $clock_lines {
  puts [regsub -all {\s+} $line " "]
}
foreach entry $groups {
  lassign $entry group setup hold
  foreach {kind roles} [list setup $setup hold $hold] {
    if { $roles eq {} } {
      puts "worst $group $kind none"
      continue
    }
    set worst ""
    dict for {role found} $roles {
      set role [string map {" " _} $role]
      lassign $found slack endpoint
      puts "role $group $kind $role [format %.4f $slack] $endpoint"
      if { $worst eq "" || $slack < [lindex $worst 1] } {
        set worst [list $role $slack $endpoint]
      }
    }
    lassign $worst role slack endpoint
    puts "worst $group $kind [format %.4f $slack] $role $endpoint"
  }
}
foreach entry $opensta {
  lassign $entry group role slack endpoint
  puts "opensta [string map {" " _} $group] [string map {" " _} $role] [format %.4f $slack] $endpoint"
}
foreach line [concat $reference_lines $launch_lines $gates] {
  puts [regsub -all {\s+} $line " "]
}
puts "blocksta end"
