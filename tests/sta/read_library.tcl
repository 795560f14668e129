# Read one Liberty file, list its cells and arcs, and fail on any warning

# Catch what the reader reports, because its warnings are not Tcl errors
sta::redirect_string_begin
set status [catch {read_liberty $::env(USHER_LIBERTY)} message]
set report [sta::redirect_string_end]
puts -nonewline $report
if {$status} {
  puts "usher sta: read_liberty failed: $message"
  exit 1
}
set warnings [regexp -all -line {^(Warning|Error)} $report]
if {$warnings > 0} {
  puts "usher sta: $warnings warnings or errors reading $::env(USHER_LIBERTY)"
  exit 1
}

# List every cell with its timing arc sets
set cells [get_lib_cells */*]
if {[llength $cells] == 0} {
  puts "usher sta: no cells in $::env(USHER_LIBERTY)"
  exit 1
}
foreach cell $cells {
  puts "usher cell [get_full_name $cell] arcs [llength [$cell timing_arc_sets]]"
}
puts "usher sta: [llength $cells] cells read with no warning"
