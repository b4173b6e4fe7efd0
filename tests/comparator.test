#------------------------------------------------------------------------------
# comparator.test  trip-point offset and decision delay
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc ramp {name} {
    set record [meas::read_record [case $name]]
    return [list [meas::times $record] [meas::column $record vdiff] \
                 [meas::column $record v(pump)] [meas::column $record v(strobe)]]
}

proc trips {name} {
    lassign [ramp $name] times input pump
    return [meas::trip_points $times $input $pump 0.9]
}

# Each record puts the trip 16.75 ns of ramp (0.67 mV) after the offset on
# both ramps, so the trip points are offset +- 0.67 mV and the mean is the
# offset itself.

#---- positive offset

test comparator-1.1 {a +3.5 mV offset} -body {
    dict get [trips comparator_positive.dat] offset
} -match within -result {3.5e-3 1e-6}

test comparator-1.2 {a swapped sign or a factor of 2 fails the match} -body {
    set offset [dict get [trips comparator_positive.dat] offset]
    list [within {3.5e-3 1e-6} [expr {-$offset}]] [within {3.5e-3 1e-6} [expr {2 * $offset}]] \
         [within {3.5e-3 1e-6} [expr {0.5 * $offset}]]
} -result {0 0 0}

test comparator-1.3 {trip points on each ramp} -body {
    set trips [trips comparator_positive.dat]
    list [within {4.17e-3 1e-6} [dict get $trips rising]] \
         [within {2.83e-3 1e-6} [dict get $trips falling]]
} -result {1 1}

test comparator-1.4 {PUMP falls on the up ramp} -body {
    dict get [trips comparator_positive.dat] edge
} -result fall

test comparator-1.5 {an output without the opposite transition fails} -body {
    lassign [ramp comparator_positive.dat] times input pump
    set held [lmap t $times value $pump {expr {$t < 1e-6 ? $value : 0.0}}]
    meas::trip_points $times $input $held 0.9
} -returnCodes error -result {trip_points: the output never makes the opposite (rise) crossing of 0.9 on the down ramp}

#---- negative offset

test comparator-2.1 {a -1.5 mV offset} -body {
    dict get [trips comparator_negative.dat] offset
} -match within -result {-1.5e-3 1e-6}

test comparator-2.2 {a swapped sign fails the match} -body {
    within {-1.5e-3 1e-6} [expr {-[dict get [trips comparator_negative.dat] offset]}]
} -result 0

#---- ramp down first

test comparator-3.1 {a ramp that goes down first gives the same offset} -body {
    dict get [trips comparator_down_first.dat] offset
} -match within -result {3.5e-3 1e-6}

test comparator-3.2 {the up ramp is found after the down ramp} -body {
    set trips [trips comparator_down_first.dat]
    list [within {4.17e-3 1e-6} [dict get $trips rising]] [dict get $trips edge] \
         [expr {[dict get $trips rising_time] > [dict get $trips falling_time]}]
} -result {1 fall 1}

test comparator-3.3 {an output of the other polarity gives the same offset} -body {
    lassign [ramp comparator_down_first.dat] times input pump
    set inverted [lmap value $pump {expr {1.8 - $value}}]
    set trips [meas::trip_points $times $input $inverted 0.9]
    list [within {3.5e-3 1e-6} [dict get $trips offset]] [dict get $trips edge]
} -result {1 rise}

test comparator-3.4 {an output that never trips fails} -body {
    lassign [ramp comparator_down_first.dat] times input pump
    meas::trip_points $times $input $pump 2.0
} -returnCodes error -result {trip_points: the output never crosses 2.0 on the up ramp}

#---- decision delay

lassign [ramp comparator_positive.dat] times input pump strobe

# The strobe falls 10 ns after it rises, so a delay taken from a falling
# edge would read 19 ns.
test comparator-4.1 {decision delay of both trip events is 4 ns} -body {
    set delays [meas::trip_delays $times $strobe 0.9 [trips comparator_positive.dat]]
    list [within {4e-9 1e-13} [dict get $delays rising]] [within {4e-9 1e-13} [dict get $delays falling]]
} -result {1 1}

test comparator-4.2 {decision delay of every output transition} -body {
    lsort -unique [lmap event [meas::crossings $times $pump 0.9] {
        format %.4g [meas::decision_delay $times $strobe 0.9 $event]
    }]
} -result 4e-09

test comparator-4.3 {an event ahead of every strobe fails} -body {
    meas::decision_delay $times $strobe 0.9 0.1e-9
} -returnCodes error -result {decision_delay: no rising strobe crossing of 0.9 before 0.1e-9}

cleanupTests
