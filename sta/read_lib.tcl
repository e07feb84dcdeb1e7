if {![info exists ::env(NECRUN_LIB)] || $::env(NECRUN_LIB) eq ""} {
  puts "Error: NECRUN_LIB is not set"
  exit 1
}
set lib_path $::env(NECRUN_LIB)

# catch the reader's messages so that a warning fails the read too
sta::redirect_string_begin
set failed [catch {read_liberty $lib_path} message]
set log [sta::redirect_string_end]
puts -nonewline $log

if {$failed} {
  puts $message
  exit 1
}
if {[regexp -line {^(Warning|Error)} $log]} {
  exit 1
}

foreach cell [get_lib_cells */*] {
  puts "cell [get_name $cell]"
}
exit 0
