#------------------------------------------------------------------------------
# switch.tcl  conduction drive and charge steps of pump switches
#------------------------------------------------------------------------------

namespace eval meas {}

#---- drive while conducting

# The least value of a drive voltage over the samples where its phase signal
# is above threshold, leaving out guard seconds after each turn-on and before
# each turn-off, where the gate is still moving. Returns a dict of value and
# time. A phase that is never on for longer than two guards is an error.
proc meas::least_while {times values phase threshold guard} {
    set events [meas::crossing_events $times $phase $threshold 0 end]
    set start [expr {[lindex $phase 0] > $threshold ? [lindex $times 0] : ""}]
    set windows {}
    foreach event $events {
        lassign $event time edge
        if {$edge eq "rise"} {
            set start $time
        } elseif {$start ne ""} {
            lappend windows [list $start $time]
            set start ""
        }
    }
    if {$start ne ""} {
        lappend windows [list $start [lindex $times end]]
    }

    set least {}
    foreach window $windows {
        lassign $window from to
        set from [expr {$from + $guard}]
        set to   [expr {$to - $guard}]
        if {$to <= $from} continue

        # The window ends are interpolated, so a window shorter than one
        # simulator step still counts.
        set window_times  [list $from $to]
        set window_values [list [meas::value_at $times $values $from] \
                                [meas::value_at $times $values $to]]
        set first [expr {[lsearch -sorted -real -bisect $times $from] + 1}]
        set last  [lsearch -sorted -real -bisect $times $to]
        lappend window_times  {*}[lrange $times $first $last]
        lappend window_values {*}[lrange $values $first $last]
        foreach t $window_times v $window_values {
            if {$least eq "" || $v < [dict get $least value]} {
                set least [dict create value $v time $t]
            }
        }
    }
    if {$least eq ""} {
        error "least_while: the phase is never above $threshold for longer than\
               twice the guard of $guard s"
    }
    return $least
}

#---- steps at events

# For each event, the value after seconds past it less the value lead
# seconds ahead of it. Events too close to either end of the record are an
# error, as in window.
proc meas::steps_at {times values events after {lead 1e-10}} {
    if {[llength $events] == 0} {
        error "steps_at: no events"
    }
    set steps {}
    foreach event $events {
        set before [meas::value_at $times $values [expr {$event - $lead}]]
        set later  [meas::value_at $times $values [expr {$event + $after}]]
        lappend steps [expr {$later - $before}]
    }
    return $steps
}
