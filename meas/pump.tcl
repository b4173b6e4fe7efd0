#------------------------------------------------------------------------------
# pump.tcl  pump line, packet shape and edge delays
#------------------------------------------------------------------------------

namespace eval meas {}

#---- pump line

# Open-loop level and pump capacitance from the net charge per toggle at two
# output levels, Q = Cp (Voc - V). Returns a dict of voc and cp.
proc meas::pump_line {v_low q_low v_high q_high} {
    if {$v_high <= $v_low} {
        error "pump_line: the second level ($v_high V) must lie above the first ($v_low V)"
    }
    set cp [expr {($q_low - $q_high) / ($v_high - $v_low)}]
    if {$cp <= 0.0} {
        error [format "pump_line: the charge per toggle does not fall with the\
               output (%.4g C at %g V, %.4g C at %g V)" $q_low $v_low $q_high $v_high]
    }
    return [dict create cp $cp voc [expr {$v_low + $q_low / $cp}]]
}

#---- packet shape

# Mean of the current over one toggle interval, aligned at each toggle and
# sampled every step from the toggle on, for the intervals between
# consecutive toggles.
proc meas::toggle_waveform {times current toggles step} {
    if {[llength $toggles] < 3} {
        error "toggle_waveform: needs at least three toggle times"
    }
    set intervals [lmap from [lrange $toggles 0 end-1] to [lrange $toggles 1 end] {
        expr {$to - $from}
    }]
    set span [tcl::mathfunc::min {*}$intervals]
    if {$span <= 0.0} {
        error "toggle_waveform: toggle times must increase"
    }
    set count [expr {int($span / $step)}]
    set sum [lrepeat $count 0.0]
    foreach from [lrange $toggles 0 end-1] {
        for {set k 0} {$k < $count} {incr k} {
            lset sum $k [expr {[lindex $sum $k] + \
                [meas::value_at $times $current [expr {$from + $k * $step}]]}]
        }
    }
    set runs [expr {[llength $toggles] - 1}]
    return [lmap value $sum {expr {$value / $runs}}]
}

# Splits a toggle's current (positive into the output) into the dip drawn
# ahead of the transfer and the forward packet. The split is the last sample
# at or below zero before the largest current. Each part is described by its
# charge and by the window that a uniform draw (dip) or a decaying
# exponential (packet) with the same mean time and spread would take.
# Returns a dict of dip_charge, dip_start, dip_end, forward_charge,
# forward_start and forward_tau, in the units of the inputs, times from the
# toggle.
proc meas::packet_shape {samples step} {
    set peak [tcl::mathfunc::max {*}$samples]
    if {$peak <= 0.0} {
        error "packet_shape: no forward current in the toggle"
    }
    set top [lsearch -exact -real $samples $peak]
    set split -1
    for {set k 0} {$k < $top} {incr k} {
        if {[lindex $samples $k] <= 0.0} {
            set split $k
        }
    }
    if {$split < 0} {
        error "packet_shape: no dip ahead of the forward current"
    }

    set dip [meas::lobe [lrange $samples 0 $split] 0 $step -1]
    set forward [meas::lobe [lrange $samples $split end] $split $step 1]
    set root3 [expr {sqrt(3.0)}]
    return [dict create \
        dip_charge     [expr {-[dict get $dip net]}] \
        dip_start      [expr {max(0.0, [dict get $dip mean] - $root3 * [dict get $dip spread])}] \
        dip_end        [expr {[dict get $dip mean] + $root3 * [dict get $dip spread]}] \
        forward_charge [dict get $forward net] \
        forward_start  [expr {[dict get $forward mean] - [dict get $forward spread]}] \
        forward_tau    [dict get $forward spread]]
}

# Net charge of a run of samples, and the mean time and spread of the part
# with the given sign, from its first sample at index first.
proc meas::lobe {samples first step sign} {
    set net 0.0
    set weight 0.0
    set moment 0.0
    set square 0.0
    set k $first
    foreach value $samples {
        set net [expr {$net + $value * $step}]
        set part [expr {max(0.0, $sign * $value)}]
        set time [expr {$k * $step}]
        set weight [expr {$weight + $part}]
        set moment [expr {$moment + $part * $time}]
        set square [expr {$square + $part * $time * $time}]
        incr k
    }
    if {$weight <= 0.0} {
        error "lobe: no current of sign $sign"
    }
    set mean [expr {$moment / $weight}]
    set spread [expr {sqrt(max(0.0, $square / $weight - $mean * $mean))}]
    return [dict create net $net mean $mean spread $spread]
}

#---- edge delays

# Mean delay from each event to the latest reference edge before it.
proc meas::mean_delay {edges events} {
    set total 0.0
    set count 0
    foreach event $events {
        set index [lsearch -sorted -real -bisect $edges $event]
        if {$index < 0} continue
        set total [expr {$total + $event - [lindex $edges $index]}]
        incr count
    }
    if {$count == 0} {
        error "mean_delay: no event follows a reference edge"
    }
    return [expr {$total / $count}]
}

#---- step settling

# Time from the step until a step response has covered fraction of its way
# from the value just before the step to the value at the end of the record,
# interpolated.
proc meas::step_settling {times values step {fraction 0.632}} {
    set before [meas::value_at $times $values $step]
    set after  [lindex $values end]
    if {$after == $before} {
        error "step_settling: the response does not move after the step at $step"
    }
    set level [expr {$before + $fraction * ($after - $before)}]
    set sign  [expr {$after > $before ? 1 : -1}]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 <= $step} continue
        if {$sign * ($v1 - $level) >= 0.0} {
            set crossing [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
            return [expr {max($crossing, $step) - $step}]
        }
    }
    error "step_settling: the response never reaches $level"
}

#---- back-to-back toggles

# Intervals between consecutive toggles inside the window that are shorter
# than one and a half decision intervals, so toggles taken on consecutive
# clock edges.
proc meas::back_to_back {toggles from to decision} {
    set inside [lmap time $toggles {
        if {$time < $from || $time > $to} continue
        set time
    }]
    set count 0
    foreach t0 [lrange $inside 0 end-1] t1 [lrange $inside 1 end] {
        if {$t1 <= $t0} {
            error "back_to_back: toggle times must increase ($t0 then $t1)"
        }
        if {$t1 - $t0 < 1.5 * $decision} {
            incr count
        }
    }
    return $count
}
