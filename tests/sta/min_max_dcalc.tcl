# Delay of one inverter arc in the min and the max analysis, with a library read for each

# Catch what the reader reports, because its warnings are not Tcl errors
sta::redirect_string_begin
set status [catch {
  read_liberty -max $::env(USHER_MAX_LIBERTY)
  read_liberty -min $::env(USHER_MIN_LIBERTY)
} message]
set report [sta::redirect_string_end]
puts -nonewline $report
if {$status} {
  puts "usher sta: read_liberty failed: $message"
  exit 1
}
if {[regexp -all -line {^(Warning|Error)} $report] > 0} {
  puts "usher sta: warnings or errors reading the min and max libraries"
  exit 1
}

read_verilog $::env(USHER_NETLIST)
link_design one_inverter
set_input_transition $::env(USHER_SLEW) [get_ports in]
set_load $::env(USHER_LOAD) [get_ports out]
foreach analysis {min max} {
  puts "usher analysis $analysis"
  report_dcalc -from stage/A -to stage/Y -$analysis -digits 6
}
