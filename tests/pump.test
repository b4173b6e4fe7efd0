#------------------------------------------------------------------------------
# pump.test  pump line, packet shape, delays and step settling
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

#---- pump line

test pump-1.1 {two points give the pump capacitance and open-loop level} -body {
    set line [meas::pump_line 5.3 1.3e-12 5.7 0.5e-12]
    list [within {2e-12 1e-18} [dict get $line cp]] [within {5.95 1e-9} [dict get $line voc]]
} -result {1 1}

test pump-1.2 {levels given high first fail} -body {
    meas::pump_line 5.7 0.5e-12 5.3 1.3e-12
} -returnCodes error -result {pump_line: the second level (5.3 V) must lie above the first (5.7 V)}

test pump-1.3 {a charge that rises with the output fails} -body {
    meas::pump_line 5.3 0.5e-12 5.7 1.3e-12
} -returnCodes error -match glob -result {pump_line: the charge per toggle does not fall*}

#---- packet shape

# The generated record draws 0.4 pC from 2 to 8 ns and delivers 1.2 pC as an
# exponential of 1.5 ns from 10 ns, every 25 ns.
proc shape {{sign 1}} {
    set record [meas::read_record [case packets.dat]]
    set current [lmap value [meas::column $record iout] {expr {$sign * $value}}]
    set samples [meas::toggle_waveform [meas::times $record] $current {0 25e-9 50e-9 75e-9 100e-9} 0.05e-9]
    return [meas::packet_shape $samples 0.05e-9]
}

test pump-2.1 {dip charge and window} -body {
    set shape [shape]
    list [within {0.4e-12 0.004e-12} [dict get $shape dip_charge]] \
         [within {2e-9 0.05e-9} [dict get $shape dip_start]] \
         [within {8e-9 0.05e-9} [dict get $shape dip_end]]
} -result {1 1 1}

test pump-2.2 {forward charge, start and time constant} -body {
    set shape [shape]
    list [within {1.2e-12 0.012e-12} [dict get $shape forward_charge]] \
         [within {10e-9 0.05e-9} [dict get $shape forward_start]] \
         [within {1.5e-9 0.03e-9} [dict get $shape forward_tau]]
} -result {1 1 1}

test pump-2.3 {a charge off by a factor of 2 fails the match} -body {
    set shape [shape]
    list [within {1.2e-12 0.012e-12} [expr {2 * [dict get $shape forward_charge]}]] \
         [within {0.4e-12 0.004e-12} [expr {0.5 * [dict get $shape dip_charge]}]]
} -result {0 0}

test pump-2.4 {a swapped sign reads the dip as the packet} -body {
    set shape [shape -1]
    list [within {0.4e-12 0.004e-12} [dict get $shape dip_charge]] \
         [within {1.2e-12 0.012e-12} [dict get $shape forward_charge]] \
         [within {10e-9 0.05e-9} [dict get $shape forward_start]]
} -result {0 0 0}

test pump-2.5 {a toggle with no current below zero ahead of its peak fails} -body {
    meas::packet_shape {1e-6 2e-6 5e-6 1e-6} 0.1e-9
} -returnCodes error -result {packet_shape: no dip ahead of the forward current}

test pump-2.6 {a toggle with no forward current fails} -body {
    meas::packet_shape {0 -1e-6 -2e-6 0} 0.1e-9
} -returnCodes error -result {packet_shape: no forward current in the toggle}

test pump-2.7 {two toggles are one interval, too few for a mean waveform} -body {
    set record [meas::read_record [case packets.dat]]
    meas::toggle_waveform [meas::times $record] [meas::column $record iout] {0 25e-9} 0.05e-9
} -returnCodes error -result {toggle_waveform: needs at least three toggle times}

test pump-2.8 {a toggle past the record end fails} -body {
    set record [meas::read_record [case packets.dat]]
    meas::toggle_waveform [meas::times $record] [meas::column $record iout] {50e-9 100e-9 130e-9} 0.05e-9
} -returnCodes error -match glob -result {value_at: time * lies outside the record*}

#---- delays and pairs

test pump-3.1 {delay to the latest edge before each event, unequal in both orders} -body {
    list [within {8.2e-9 1e-15} [meas::mean_delay {0 25e-9 50e-9} {8e-9 33.6e-9 58e-9}]] \
         [within {8.2e-9 1e-15} [meas::mean_delay {0 25e-9 50e-9} {8.6e-9 33e-9 58e-9}]]
} -result {1 1}

test pump-3.2 {an event ahead of every edge is left out, and none at all fails} -body {
    list [within {8e-9 1e-15} [meas::mean_delay {10e-9 35e-9} {5e-9 18e-9}]] \
         [catch {meas::mean_delay {10e-9} {5e-9}}]
} -result {1 1}

test pump-3.3 {toggles on consecutive edges are counted once an interval} -body {
    list [meas::back_to_back {10e-9 35e-9 85e-9 110e-9 135e-9 210e-9} 0 1e-6 25e-9] \
         [meas::back_to_back {10e-9 35e-9 85e-9 110e-9 135e-9 210e-9} 50e-9 1e-6 25e-9]
} -result {3 2}

test pump-3.4 {toggle times that fall back fail} -body {
    meas::back_to_back {10e-9 35e-9 20e-9} 0 1e-6 25e-9
} -returnCodes error -result {back_to_back: toggle times must increase (35e-9 then 20e-9)}

test pump-3.5 {one toggle or none leaves no interval and counts none} -body {
    list [meas::back_to_back {35e-9} 0 1e-6 25e-9] [meas::back_to_back {} 0 1e-6 25e-9] \
         [meas::back_to_back {10e-9 35e-9 2e-6} 50e-9 1e-6 25e-9]
} -result {0 0 0}

#---- step settling

test pump-4.1 {a falling first-order step reaches 63 % at its time constant} -body {
    set record [meas::read_record [case preamp_step.dat]]
    within {4e-9 0.02e-9} [meas::step_settling [meas::times $record] [meas::column $record diff] 30e-9]
} -result 1

test pump-4.2 {the rising copy gives the same time, and half way is ln 2 of it} -body {
    set record [meas::read_record [case preamp_step.dat]]
    set rising [lmap value [meas::column $record diff] {expr {-$value}}]
    list [within {4e-9 0.02e-9} [meas::step_settling [meas::times $record] $rising 30e-9]] \
         [within {2.773e-9 0.02e-9} [meas::step_settling [meas::times $record] $rising 30e-9 0.5]]
} -result {1 1}

test pump-4.3 {a response that never moves fails} -body {
    meas::step_settling {0 1e-9 2e-9} {1 1 1} 0.5e-9
} -returnCodes error -result {step_settling: the response does not move after the step at 0.5e-9}

cleanupTests
