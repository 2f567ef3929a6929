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

# enable of the comparator clock's gating cell against its clock
set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *]
figure gating_cells [llength $gates]
set enables [get_pins -of_objects $gates -filter "direction == input"]
foreach {check delay} {setup max hold min} {
  set worst ""
  foreach path [find_timing_paths -to $enables -path_delay $delay -group_path_count 1000] {
    set slack [get_property $path slack]
    if {$worst eq "" || $slack < $worst} {
      set worst $slack
    }
  }
  if {$worst ne ""} {
    figure gating_${check}_slack_ns $worst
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
