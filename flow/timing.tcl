# Routed flip_ctrl at one of the flow's corners (TIMING_CORNER), run by sram.flow through `make run`

# One corner's Liberty alone, so that no delay of the other corner can leak into it.
set corner $::env(TIMING_CORNER)
read_db $::env(RESULTS_DIR)/6_final.odb
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# worst slacks
# An infinite slack means that no path was timed, which must not pass as a result.
foreach {name delay} {setup -max hold -min} {
  set slack [sta::worst_slack $delay]
  if { abs($slack) > 1e6 } {
    error "no $name path was timed"
  }
  puts [format "slack %s %.4f" $name $slack]
}

# clock to output
# The outputs carry no output delay, so their paths are found as unconstrained ones.
proc arrival { port edge delay } {
  set ends [find_timing_paths -${edge}_to $port -path_delay $delay -unconstrained]
  if { [llength $ends] != 1 } {
    error "[get_full_name $port]: [llength $ends] $delay paths ending $edge"
  }
  set points [get_property [lindex $ends 0] points]
  return [get_property [lindex $points end] arrival]
}

foreach port [all_outputs] {
  set times {}
  foreach delay {max min} {
    foreach edge {rise fall} {
      lappend times [format %.4f [arrival $port $edge $delay]]
    }
  }
  puts "clock_to_output [get_full_name $port] [join $times]"
}

# output drivers
set block [ord::get_db_block]
foreach bterm [$block getBTerms] {
  if { [$bterm getIoType] ne "OUTPUT" } {
    continue
  }
  foreach iterm [[$bterm getNet] getITerms] {
    if { [$iterm isOutputSignal] } {
      set master [[$iterm getInst] getMaster]
      puts "output_driver [$bterm getName] [$master getName] [$master isSequential]"
    }
  }
}

# clock buffers between clk and each output's flop
proc clock_depth { iterm } {
  set depth 0
  while { 1 } {
    set net [$iterm getNet]
    if { [llength [$net getBTerms]] } {
      return $depth
    }
    set driver ""
    foreach other [$net getITerms] {
      if { [$other isOutputSignal] } {
        set driver $other
      }
    }
    if { $driver eq "" || $depth > 20 } {
      error "[$iterm getName]: no way back to the clock pin"
    }
    incr depth
    set iterm ""
    foreach other [[$driver getInst] getITerms] {
      if { [$other isInputSignal] } {
        set iterm $other
      }
    }
  }
}

foreach bterm [$block getBTerms] {
  if { [$bterm getIoType] ne "OUTPUT" } {
    continue
  }
  foreach iterm [[$bterm getNet] getITerms] {
    if { [$iterm isOutputSignal] } {
      set clock [[$iterm getInst] findITerm CLK]
      if { $clock ne "NULL" } {
        puts "clock_buffers [$bterm getName] [clock_depth $clock]"
      }
    }
  }
}

# unrouted nets
set unrouted 0
foreach net [$block getNets] {
  if { [$net getSigType] ni {SIGNAL CLOCK} } {
    continue
  }
  set terminals [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $terminals >= 2 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts "unrouted_nets $unrouted"
