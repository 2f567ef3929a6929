# Timing of the routed sar_logic at one Liberty corner, with its connectivity and antenna checks

read_db $::env(ROUTED_ODB)
read_liberty $::env(CORNER_LIBERTY)
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ROUTED_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

proc figure { name value } {
  puts "figure $name = $value"
}

# worst slack over every check, recovery and removal included
figure setup_slack_ns [expr {[sta::worst_slack_cmd max] * 1e9}]
figure hold_slack_ns [expr {[sta::worst_slack_cmd min] * 1e9}]

# each gating cell's enable against its clock
# A gate counts as timed only if its enable has both a setup and a hold check.
set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *]
figure gating_cells [llength $gates]
set worst(max) ""
set worst(min) ""
set timed 0
foreach gate $gates {
  set checks 0
  foreach delay {max min} {
    set paths [find_timing_paths -to [get_pins -of_objects $gate -filter "name == GATE"] -path_delay $delay]
    if {[llength $paths] > 0} {
      incr checks
    }
    foreach path $paths {
      set slack [get_property $path slack]
      if {$worst($delay) eq "" || $slack < $worst($delay)} {
        set worst($delay) $slack
      }
    }
  }
  if {$checks == 2} {
    incr timed
  }
}
figure gating_timed $timed
foreach {check delay} {setup max hold min} {
  if {$worst($delay) ne ""} {
    figure gating_${check}_slack_ns $worst($delay)
  }
}

# cells and flops
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE" && ![$master isFiller]} {
    incr cells
  }
}
figure cells $cells
figure flops [llength [all_registers -edge_triggered]]

# nets with two or more terminals and no wire
set opens 0
foreach net [$block getNets] {
  if {[$net getSigType] ni {SIGNAL CLOCK}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    incr opens
  }
}
figure unrouted_nets $opens

check_antennas
