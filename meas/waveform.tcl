#------------------------------------------------------------------------------
# waveform.tcl  mean, ripple, settling, crossings and dips
#------------------------------------------------------------------------------

namespace eval meas {}

#---- window figures

# Trapezoidal, because ngspice steps are uneven and a plain sample average
# leans toward wherever the simulator took small steps.
proc meas::mean {times values from to} {
    lassign [meas::window $times $values $from $to] window_times window_values
    set area 0.0
    foreach t0 [lrange $window_times 0 end-1] t1 [lrange $window_times 1 end] \
            v0 [lrange $window_values 0 end-1] v1 [lrange $window_values 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ([lindex $window_times end] - [lindex $window_times 0])}]
}

proc meas::ripple {times values from to} {
    set sorted [lsort -real [lindex [meas::window $times $values $from $to] 1]]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

#---- settling

# Returns the time from start until the signal enters the band around final
# for the last time. Zero means it never left the band after start.
proc meas::settling_time {times values start final {tolerance 0.02}} {
    set band  [expr {$tolerance * abs($final)}]
    set first [lsearch -sorted -real -bisect $times $start]
    if {$first < 0 || [lindex $times $first] < $start} {
        incr first
    }
    if {$first >= [llength $times]} {
        error "settling_time: no sample after the start time $start"
    }
    if {abs([lindex $values end] - $final) > $band} {
        error "settling_time: the record ends at [lindex $values end], outside\
               $final +- $band"
    }

    # last sample outside the band
    set outside -1
    for {set i [expr {[llength $times] - 1}]} {$i >= $first} {incr i -1} {
        if {abs([lindex $values $i] - $final) > $band} {
            set outside $i
            break
        }
    }
    if {$outside < 0} {
        return 0.0
    }

    set v0 [lindex $values $outside]
    set v1 [lindex $values $outside+1]
    set t0 [lindex $times $outside]
    set t1 [lindex $times $outside+1]
    set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
    return [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0) - $start}]
}

# Settling of a start-up record. The final value is the mean of the last
# window, and it must lie between low and high: a start-up that balances
# below regulation also settles, around its own final value.
proc meas::startup_settling {times values start window low high {tolerance 0.02}} {
    set end   [lindex $times end]
    set final [meas::mean $times $values [expr {$end - $window}] $end]
    if {$final < $low || $final > $high} {
        error [format "startup_settling: the record ends at a mean of %.4f V,\
               outside %g to %g V, so the output never reached regulation" \
               $final $low $high]
    }
    set settle [meas::settling_time $times $values $start $final $tolerance]
    return [dict create final $final time $settle]
}

#---- crossings

# Times at which values cross threshold, interpolated. Direction is rise,
# fall or either.
proc meas::crossings {times values threshold {direction either}} {
    if {$direction ni {rise fall either}} {
        error "crossings: direction must be rise, fall or either, not \"$direction\""
    }
    set result {}
    foreach event [meas::crossing_events $times $values $threshold 0 end] {
        lassign $event time edge
        if {$direction eq "either" || $direction eq $edge} {
            lappend result $time
        }
    }
    return $result
}

# Each crossing of phase, either way, as {time taken toggled}: the request
# that the flop acted on at the last rising capture edge before it, and the
# request at the crossing itself. The flop sees the request through the
# toggle gate and its master latch, so a decision that lands within the
# aperture before the capture edge may still have been taken. The highest
# request over that aperture counts as taken, and a toggle on such a race
# reads as a late decision, not as one without request.
proc meas::requests {times phase request capture threshold {aperture 1e-9}} {
    set edges [meas::crossings $times $capture $threshold rise]
    set result {}
    foreach time [meas::crossings $times $phase $threshold] {
        set edge [meas::capture_before $edges $time]
        set from [expr {max([lindex $times 0], $edge - $aperture)}]
        lassign [meas::window $times $request $from $edge] - before
        set taken [tcl::mathfunc::max {*}$before]
        lappend result [list $time $taken [meas::value_at $times $request $time]]
    }
    return $result
}

# Toggles whose request lay under threshold at their capture edge: toggles
# that no request asked for. A decision later than the capture leaves the
# earlier one on request, and the flop acts on that.
proc meas::unrequested {times phase request capture threshold} {
    lmap entry [meas::requests $times $phase $request $capture $threshold] {
        lassign $entry time taken toggled
        if {$taken >= $threshold} continue
        set time
    }
}

# Toggles asked for at their capture edge whose request had fallen by the
# toggle itself: decisions that came after the capture.
proc meas::late_requests {times phase request capture threshold} {
    lmap entry [meas::requests $times $phase $request $capture $threshold] {
        lassign $entry time taken toggled
        if {$taken < $threshold || $toggled >= $threshold} continue
        set time
    }
}

# The last of the capture edges before time.
proc meas::capture_before {edges time} {
    set before [lmap edge $edges {
        if {$edge >= $time} continue
        set edge
    }]
    if {[llength $before] == 0} {
        error "capture_before: no rising capture edge before $time s"
    }
    return [lindex $before end]
}

# Pairs {time edge} between sample indices first and last.
proc meas::crossing_events {times values threshold first last} {
    set events {}
    set segment_times  [lrange $times $first $last]
    set segment_values [lrange $values $first $last]
    foreach t0 [lrange $segment_times 0 end-1] t1 [lrange $segment_times 1 end] \
            v0 [lrange $segment_values 0 end-1] v1 [lrange $segment_values 1 end] {
        if {$v0 < $threshold && $v1 >= $threshold} {
            set edge rise
        } elseif {$v0 > $threshold && $v1 <= $threshold} {
            set edge fall
        } else {
            continue
        }
        lappend events [list [expr {$t0 + ($t1 - $t0) * ($threshold - $v0) / ($v1 - $v0)}] $edge]
    }
    return $events
}

#---- dips

# For each event time, the value a short lead ahead of it less the minimum in
# the window after it. Returns the worst as a dict of dip and time.
proc meas::largest_dip {times values events window {lead 1e-10}} {
    if {[llength $events] == 0} {
        error "largest_dip: no events"
    }
    set worst {}
    foreach event $events {
        set before [meas::value_at $times $values [expr {$event - $lead}]]
        set after  [lindex [meas::window $times $values $event [expr {$event + $window}]] 1]
        set dip    [expr {$before - [tcl::mathfunc::min {*}$after]}]
        if {$worst eq "" || $dip > [dict get $worst dip]} {
            set worst [dict create dip $dip time $event]
        }
    }
    return $worst
}
