#------------------------------------------------------------------------------
# post_offset.tcl  comparator offset and delay from the ramp record
#------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] meas.tcl]

set record [meas::read_record [file join $env(SIGNOFF_DIR) offset.dat]]
set times  [meas::times $record]
set half   [expr {$env(SIGNOFF_VDD) / 2}]

set trips  [meas::trip_points $times [meas::column $record vdiff] [meas::column $record pump] $half]
set delays [meas::trip_delays $times [meas::column $record strobe] $half $trips]

puts "offset_mv = [expr {1e3 * [dict get $trips offset]}]"
puts "delay_ns = [expr {1e9 * max([dict get $delays rising], [dict get $delays falling])}]"
