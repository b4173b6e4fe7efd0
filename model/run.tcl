#------------------------------------------------------------------------------
# run.tcl  blocks and model command benches of the sign-off
#------------------------------------------------------------------------------
# tclsh model/run.tcl blocks  the model's parameters from its block benches
# tclsh model/run.tcl model   model against the transistor reference record
source [file join [file dirname [file normalize [info script]]] blocks.tcl]
source [file join $model::root model icarus.tcl]

set mode [lindex $argv 0]
if {$mode ni {blocks model}} {
    error "run: the mode must be blocks or model, not \"$mode\""
}

#---- parameters
# Written to the run folder as well, for the long records of the model.
set parameters [model::parameters]
model::print_parameters $parameters
set channel [open [file join $::env(SIGNOFF_DIR) parameters.txt] w]
foreach {key value} $parameters {
    puts $channel [format "%-13s %.6g" $key $value]
}
close $channel
if {$mode eq "blocks"} {
    exit 0
}

#---- transistor reference
# The regulation record at 10 uA from its start 200 mV low, run to 5 us so
# that its window of 4 us holds about 50 toggles and, at the slow corner,
# the back-to-back pairs that a late packet brings.
set from 1e-6
set to   5e-6
model::simulate regulation regulation.dat [list ".param iload = 10u" ".csparam tstop = $to"]
set record [model::record regulation.dat]
set times  [meas::times $record]
if {[lindex $times end] < $to * (1 - 1e-9)} {
    error "run: the reference record stops at [lindex $times end] s, short of $to s"
}
set vout [meas::column $record v(vout)]
set reference [dict create \
    mean   [meas::mean $times $vout $from $to] \
    ripple [meas::ripple $times $vout $from $to] \
    pairs  [meas::back_to_back [meas::crossings $times [meas::column $record v(xdut.pa)] \
               [expr {$::env(SIGNOFF_VDD) / 2}]] $from $to 25e-9]]

#---- model, same start and window
set run [model::icarus $parameters agreement \
    [dict create VOUT0 5.3 T_STOP $to ILOAD_DC 10e-6 T_EN 0 RECORD_EVERY 1]]
set times [dict get $run times]
set vout  [dict get $run vout]
set result [dict create \
    mean   [meas::mean $times $vout $from $to] \
    ripple [meas::ripple $times $vout $from $to] \
    pairs  [meas::back_to_back [dict get $run toggles] $from $to 25e-9]]

#---- model start-up
# From 0 V with EN at 0.5 us and 10 uA, as the start-up bench.
set start [model::icarus $parameters startup \
    [dict create VOUT0 0 T_STOP 20e-6 ILOAD_DC 10e-6 T_EN 0.5e-6 RECORD_EVERY 10]]
set settling [meas::startup_settling [dict get $start times] [dict get $start vout] \
    0.5e-6 2e-6 5.335 5.665]

#---- figures
puts "transistor_mean_v = [dict get $reference mean]"
puts "transistor_ripple_mv = [expr {1e3 * [dict get $reference ripple]}]"
puts "transistor_pairs = [dict get $reference pairs]"
puts "model_mean_v = [dict get $result mean]"
puts "model_ripple_mv = [expr {1e3 * [dict get $result ripple]}]"
puts "model_pairs = [dict get $result pairs]"
puts "startup_us = [expr {1e6 * [dict get $settling time]}]"
puts "mean_error_pct = [expr {100 * abs([dict get $result mean] - [dict get $reference mean]) / [dict get $reference mean]}]"
puts "ripple_error_pct = [expr {100 * abs([dict get $result ripple] - [dict get $reference ripple]) / [dict get $reference ripple]}]"
