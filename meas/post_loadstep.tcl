#------------------------------------------------------------------------------
# post_loadstep.tcl  output extremes through the load step
#------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] meas.tcl]

set record [meas::read_record [file join $env(SIGNOFF_DIR) loadstep.dat]]
set times  [meas::times $record]

# The first microsecond settles the resting start, as in regulation.
set from 1e-6
set to   5e-6
lassign [meas::window $times [meas::column $record v(vout)] $from $to] -> values
set sorted [lsort -real $values]
puts "vout_min_v = [lindex $sorted 0]"
puts "vout_max_v = [lindex $sorted end]"
