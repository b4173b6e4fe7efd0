#------------------------------------------------------------------------------
# post_startup.tcl  settling, stress and junction figures of a start-up
#------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join $here meas.tcl]
source [file join $here stress_include.tcl]

set record [meas::read_record [file join $env(SIGNOFF_DIR) startup.dat]]
set times  [meas::times $record]
set vdd    $env(SIGNOFF_VDD)
set vout   [meas::column $record v(vout)]

#---- output levels
set enable [lindex [meas::crossings $times [meas::column $record v(en)] [expr {$vdd / 2}] rise] 0]
if {$enable eq ""} {
    error "post_startup: EN never rises in the record"
}
set end [lindex $times end]
puts "vout_peak_v = [tcl::mathfunc::max {*}[lindex [meas::window $times $vout $enable $end] 1]]"
puts "vout_final_v = [meas::mean $times $vout [expr {$end - 2e-6}] $end]"
puts "final_ripple_mv = [expr {1e3 * [meas::ripple $times $vout [expr {$end - 2e-6}] $end]}]"

#---- comparator inputs
set cmp_in_max_v [tcl::mathfunc::max \
    {*}[meas::column $record v(xdut.fb)] {*}[meas::column $record v(vref)]]
puts "cmp_in_max_v = $cmp_in_max_v"

#---- device stress and junctions
set extremes [meas::read_extremes [file join $env(SIGNOFF_DIR) stress.dat]]
set probes   [meas::bench_probes [file dirname $here]]
set gate  [lsearch -all -inline -regexp [dict get $probes stress] {^\S+\.vg[sd] }]
set drain [lsearch -all -inline -regexp [dict get $probes stress] {^\S+\.vds }]

set worst [meas::worst_extreme $extremes $gate 0]
puts "vg_max_v = [dict get $worst value]"
puts "note: largest gate stress at [dict get $worst name]"
set worst [meas::worst_extreme $extremes $drain 0]
puts "vds_max_v = [dict get $worst value]"
puts "note: largest drain stress at [dict get $worst name]"
set worst [meas::worst_extreme $extremes [dict get $probes junction] 1]
puts "junction_fwd_max_v = [dict get $worst value]"
puts "note: largest junction forward bias at [dict get $worst name]"

#---- settling
# Taken last, because a record that ends outside the 3 % band of 5.5 V stops
# the script here, after every other figure has been printed.
set settling [meas::startup_settling $times $vout $enable 2e-6 5.335 5.665]
puts "settle_us = [expr {1e6 * [dict get $settling time]}]"
