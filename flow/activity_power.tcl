# Power of the routed sar_logic at tt with the activity of a gate-level simulation

read_db $::env(ROUTED_ODB)
read_liberty $::env(CORNER_LIBERTY)
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ROUTED_SPEF)
read_vcd -scope $::env(ACTIVITY_SCOPE) $::env(ACTIVITY_VCD)

report_activity_annotation
report_power -digits 6

# flops whose clock pin toggles in the record
set flops [all_registers -edge_triggered -clock_pins]
set clocked 0
foreach pin $flops {
  if {[lindex [get_property $pin activity] 0] > 0} {
    incr clocked
  }
}
puts "figure flops = [llength $flops]"
puts "figure clocked_flops = $clocked"
