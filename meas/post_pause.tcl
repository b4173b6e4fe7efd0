#------------------------------------------------------------------------------
# post_pause.tcl  output levels and pump states through a pause
#------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] meas.tcl]

set record [meas::read_record [file join $env(SIGNOFF_DIR) pause.dat]]
set times  [meas::times $record]
set vdd    $env(SIGNOFF_VDD)
set end    [lindex $times end]

proc level {name time} {
    return [format %.4f [meas::value_at $::times [meas::column $::record $name] $time]]
}

proc microseconds {time} {
    return [format %.3f [expr {1e6 * $time}]]
}

#---- pause start and clock
# A record that starts with EN low allows no toggle at all. One in which
# EN falls allows the toggle of the edge before, whose phases settle within
# 100 ns.
set start [meas::pause_start $record $vdd]
set from  [expr {$start > [lindex $times 0] ? "regulation" : "preset"}]
set side  [meas::held_phase $record $vdd $start [expr {$from eq "regulation" ? 100e-9 : 0.0}]]
set clock [meas::clock_stop $record $vdd]
puts "pause_start_us = [microseconds $start]"
puts "note: phase [string toupper $side] held lifted from [microseconds $start] us,\
      clock [expr {$clock eq "" ? "running" : "stopped at [microseconds $clock] us"}]"

#---- levels after EN fell
foreach after {0 5 10 20 100 500 1000 2000} {
    set time [expr {$start + 1e-6 * $after}]
    if {$time > $end} break
    puts "vout_${after}us_v = [level v(vout) $time]"
    puts "v1_${after}us_v = [level v(xdut.v1) $time]"
}

#---- pause start, short and long pause, and the end of the record
# The decay over the last tenth of the record tells a rail that has
# reached its floor from one still falling.
set cases [list start $start]
foreach {name threshold} {short 5.4 long 3.0} {
    set time [meas::pause_reaches $record $start $threshold]
    if {$time eq ""} {
        puts "note: VOUT stays above $threshold V to the end of the record"
        continue
    }
    lappend cases $name $time
}
lappend cases end $end

set tenth [expr {$end - 0.1 * ($end - $start)}]
set drift [expr {1e-3 * ([level v(vout) $end] - [level v(vout) $tenth]) / ($end - $tenth)}]

set channel [open [file join $env(SIGNOFF_DIR) pause_state.txt] w]
puts $channel [list corner $env(SIGNOFF_CORNER)]
puts $channel [list vdd $vdd]
puts $channel [list iload [format %g [meas::number $env(SIGNOFF_ILOAD)]]]
puts $channel [list from $from]
puts $channel [list clock [expr {$clock eq "" ? "running" : "stopped"}]]
puts $channel [list drift [format %.4g $drift]]
foreach {name time} $cases {
    set state [dict map {node value} [meas::pause_state $record $time $side] {
        expr {abs($value) < 5e-5 ? "0.0000" : [format %.4f $value]}
    }]
    puts $channel [list $name [expr {$time - $start}] $state]
    puts "${name}_pause_us = [microseconds [expr {$time - $start}]]"
    puts "${name}_vout_v = [dict get $state v(vout)]"
    puts "${name}_v1_v = [dict get $state v(xdut.v1)]"
}
close $channel
puts "end_drift_mv_per_us = [format %.4f $drift]"
