# Reads each Liberty file in ROVE_LIBERTY (colon-separated) and ends with a count line.
# ROVE_LIBERTY=a.lib:b.lib sta -no_init -exit sta/read_liberty.tcl

if {![info exists ::env(ROVE_LIBERTY)] || $::env(ROVE_LIBERTY) eq ""} {
  puts "Error: ROVE_LIBERTY names no Liberty file"
  exit 1
}

set count 0
foreach path [split $::env(ROVE_LIBERTY) ":"] {
  read_liberty $path
  incr count
}

# the caller takes a missing count line as a crash
puts "read_liberty done: $count"
