#------------------------------------------------------------------------------
# comparator.tcl  trip-point offset and decision delay
#------------------------------------------------------------------------------

namespace eval meas {}

#---- trip points

# The input is a slow differential ramp up and then down, or down and then
# up. The ramp splits at its turning point, the last output crossing on the
# up ramp is the rising trip, and the last opposite crossing on the down ramp
# is the falling trip. Taking the last crossing skips the latch settling to
# its first state at the start of the record. The offset is their mean, so
# the ramp lag of the decision delay cancels.
proc meas::trip_points {times input output threshold} {
    set low  [lsearch -exact -real $input [tcl::mathfunc::min {*}$input]]
    set high [lsearch -exact -real $input [tcl::mathfunc::max {*}$input]]
    if {$low < $high} {
        set up   [list $low $high]
        set down [list $high end]
    } else {
        set down [list $high $low]
        set up   [list $low end]
    }

    set rising [lindex [meas::crossing_events $times $output $threshold {*}$up] end]
    if {$rising eq ""} {
        error "trip_points: the output never crosses $threshold on the up ramp"
    }
    lassign $rising rising_time edge
    set opposite [expr {$edge eq "rise" ? "fall" : "rise"}]

    set falling {}
    foreach event [meas::crossing_events $times $output $threshold {*}$down] {
        if {[lindex $event 1] eq $opposite} {
            set falling $event
        }
    }
    if {$falling eq ""} {
        error "trip_points: the output never makes the opposite ($opposite)\
               crossing of $threshold on the down ramp"
    }
    set falling_time [lindex $falling 0]

    set rising_input  [meas::value_at $times $input $rising_time]
    set falling_input [meas::value_at $times $input $falling_time]
    return [dict create \
        offset        [expr {0.5 * ($rising_input + $falling_input)}] \
        rising        $rising_input \
        falling       $falling_input \
        rising_time   $rising_time \
        falling_time  $falling_time \
        edge          $edge]
}

#---- decision delay

# Time from the last rising crossing of the strobe at or before the event
# to the event.
proc meas::decision_delay {times strobe threshold event} {
    set strobe_times [meas::crossings $times $strobe $threshold rise]
    set index [lsearch -sorted -real -bisect $strobe_times $event]
    if {$index < 0} {
        error "decision_delay: no rising strobe crossing of $threshold before $event"
    }
    return [expr {$event - [lindex $strobe_times $index]}]
}

# Delays to the two trip events of trip_points, as a dict rising falling.
proc meas::trip_delays {times strobe threshold trips} {
    return [dict create \
        rising  [meas::decision_delay $times $strobe $threshold [dict get $trips rising_time]] \
        falling [meas::decision_delay $times $strobe $threshold [dict get $trips falling_time]]]
}
