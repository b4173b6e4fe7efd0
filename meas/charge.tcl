#------------------------------------------------------------------------------
# charge.tcl  reverse charge through a switch per toggle
#------------------------------------------------------------------------------

namespace eval meas {}

#---- reverse charge

# Current is positive forward. For each interval between consecutive toggle
# times the positive and negative parts are integrated apart, a step that
# changes sign being split at its zero. Returns the interval with the largest
# reverse charge as a percentage of its own forward charge, as a dict of
# percent, from, to, forward and reverse.
proc meas::reverse_charge {times current toggles} {
    if {[llength $toggles] < 2} {
        error "reverse_charge: needs at least two toggle times"
    }
    set worst {}
    foreach from [lrange $toggles 0 end-1] to [lrange $toggles 1 end] {
        if {$to <= $from} {
            error "reverse_charge: toggle times must increase ($from then $to)"
        }
        lassign [meas::window $times $current $from $to] window_times window_values

        set forward 0.0
        set reverse 0.0
        foreach t0 [lrange $window_times 0 end-1] t1 [lrange $window_times 1 end] \
                i0 [lrange $window_values 0 end-1] i1 [lrange $window_values 1 end] {
            set step [expr {$t1 - $t0}]
            if {$i0 >= 0 && $i1 >= 0} {
                set forward [expr {$forward + 0.5 * ($i0 + $i1) * $step}]
            } elseif {$i0 <= 0 && $i1 <= 0} {
                set reverse [expr {$reverse - 0.5 * ($i0 + $i1) * $step}]
            } else {
                set zero [expr {$step * $i0 / ($i0 - $i1)}]
                if {$i0 > 0} {
                    set forward [expr {$forward + 0.5 * $i0 * $zero}]
                    set reverse [expr {$reverse - 0.5 * $i1 * ($step - $zero)}]
                } else {
                    set reverse [expr {$reverse - 0.5 * $i0 * $zero}]
                    set forward [expr {$forward + 0.5 * $i1 * ($step - $zero)}]
                }
            }
        }

        if {$forward <= 0.0} {
            error "reverse_charge: no forward charge between $from and $to"
        }
        set percent [expr {100.0 * $reverse / $forward}]
        if {$worst eq "" || $percent > [dict get $worst percent]} {
            set worst [dict create percent $percent from $from to $to \
                           forward $forward reverse $reverse]
        }
    }
    return $worst
}

#---- charge per toggle

# Mean net charge per interval between consecutive toggle times, for a
# supply that the stage only draws from (level-up latches and drivers).
proc meas::charge_per_toggle {times current toggles} {
    if {[llength $toggles] < 2} {
        error "charge_per_toggle: needs at least two toggle times"
    }
    set total 0.0
    foreach from [lrange $toggles 0 end-1] to [lrange $toggles 1 end] {
        if {$to <= $from} {
            error "charge_per_toggle: toggle times must increase ($from then $to)"
        }
        set total [expr {$total + [meas::mean $times $current $from $to] * ($to - $from)}]
    }
    return [expr {$total / ([llength $toggles] - 1)}]
}

#---- end of a transfer

# Last time between from and to at which the current exceeds fraction of
# its largest forward value there, interpolated.
proc meas::transfer_end {times current from to fraction} {
    lassign [meas::window $times $current $from $to] window_times window_values
    set peak [tcl::mathfunc::max {*}$window_values]
    if {$peak <= 0.0} {
        error "transfer_end: no forward current between $from and $to"
    }
    set level [expr {$fraction * $peak}]
    set end [lindex $window_times 0]
    foreach t0 [lrange $window_times 0 end-1] t1 [lrange $window_times 1 end] \
            i0 [lrange $window_values 0 end-1] i1 [lrange $window_values 1 end] {
        if {$i0 > $level && $i1 <= $level} {
            set end [expr {$t0 + ($t1 - $t0) * ($i0 - $level) / ($i0 - $i1)}]
        } elseif {$i1 > $level} {
            set end $t1
        }
    }
    return $end
}
