#------------------------------------------------------------------------------
# waveform.test  mean, ripple, settling, crossings and dips
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

#---- ripple and mean

set record [meas::read_record [case ripple.dat]]
set times  [meas::times $record]
set vout   [meas::column $record v(vout)]

test waveform-1.1 {ripple of a 40 mV sine is 80 mV peak to peak} -body {
    meas::ripple $times $vout 1e-6 4e-6
} -match within -result {0.080 0.5e-3}

test waveform-1.2 {a ripple off by a factor of 2 fails the match} -body {
    set ripple [meas::ripple $times $vout 1e-6 4e-6]
    list [within {0.080 0.5e-3} [expr {2 * $ripple}]] [within {0.080 0.5e-3} [expr {0.5 * $ripple}]]
} -result {0 0}

test waveform-1.3 {ripple is taken from the named column} -body {
    meas::ripple $times [meas::column $record v(xstage1.fa)] 1e-6 4e-6
} -match within -result {0.200 1e-3}

test waveform-1.4 {time-weighted mean over whole periods is the DC level} -body {
    meas::mean $times $vout 1e-6 4e-6
} -match within -result {5.5 0.2e-3}

test waveform-1.5 {a plain sample average of this record reads high} -body {
    set samples [lindex [meas::window $times $vout 1e-6 4e-6] 1]
    expr {[tcl::mathop::+ {*}$samples] / [llength $samples] - 5.5 > 0.010}
} -result 1

test waveform-1.6 {mean over a window with no sample fails} -body {
    meas::mean $times $vout 1.0000001e-6 1.0000002e-6
} -returnCodes error -match glob -result {window: no sample between *}

test waveform-1.7 {ripple over a window past the record fails} -body {
    meas::ripple $times $vout 1e-6 5e-6
} -returnCodes error -match glob -result {window: 1e-6 to 5e-6 runs outside the record *}

#---- settling

set record [meas::read_record [case settle.dat]]
set times  [meas::times $record]
set vout   [meas::column $record v(vout)]

# The last exit from 5.5 V +- 2 % of 5.5 (1 - exp(-t/1 us)) + 40 mV sin(2 pi
# t/250 ns) is at 4.2178 us, found by bisection of that expression. The first
# entry, at 3.7676 us, must not be taken for it.
test waveform-2.1 {settling time of an exponential with ripple} -body {
    meas::settling_time $times $vout 0.5e-6 5.5
} -match within -result {4.2178e-6 5e-9}

test waveform-2.2 {a settling time off by a factor of 2 fails the match} -body {
    set settle [meas::settling_time $times $vout 0.5e-6 5.5]
    list [within {4.2178e-6 5e-9} [expr {2 * $settle}]] [within {4.2178e-6 5e-9} [expr {0.5 * $settle}]]
} -result {0 0}

test waveform-2.3 {a record that ends outside the band fails} -body {
    meas::settling_time $times $vout 0.5e-6 5.0
} -returnCodes error -match glob -result {settling_time: the record ends at *, outside 5.0 +- 0.1}

test waveform-2.4 {a start after the record fails} -body {
    meas::settling_time $times $vout 11e-6 5.5
} -returnCodes error -result {settling_time: no sample after the start time 11e-6}

test waveform-2.5 {a signal inside the band from the start settles at once} -body {
    meas::settling_time $times $vout 6e-6 5.5
} -result 0.0

# ngspice RC step, 100 ns, from a 1 ns ramp that starts at 10 ns.
test waveform-2.6 {settling time of an ngspice RC step} -body {
    set record [meas::read_record [case rc_step.dat]]
    meas::settling_time [meas::times $record] [meas::column $record v(out)] 10e-9 1.8
} -match within -result {391.70e-9 1e-9}

#---- start-up settling

set record [meas::read_record [case settle.dat]]
set times  [meas::times $record]
set vout   [meas::column $record v(vout)]

test waveform-3.1 {a start-up into the regulation band settles as before} -body {
    dict get [meas::startup_settling $times $vout 0.5e-6 2e-6 5.335 5.665] time
} -match within -result {4.2178e-6 5e-9}

test waveform-3.2 {the final value is the mean of the last window} -body {
    dict get [meas::startup_settling $times $vout 0.5e-6 2e-6 5.335 5.665] final
} -match within -result {5.499 0.002}

test waveform-3.3 {a start-up that balances at 4.5 V fails} -body {
    set record [meas::read_record [case stalled.dat]]
    meas::startup_settling [meas::times $record] [meas::column $record v(vout)] \
        0.5e-6 2e-6 5.335 5.665
} -returnCodes error -match glob \
  -result {startup_settling: the record ends at a mean of 4.49*, outside 5.335 to 5.665 V, so the output never reached regulation}

test waveform-3.4 {a final value over the band fails too} -body {
    meas::startup_settling $times $vout 0.5e-6 2e-6 5.0 5.4
} -returnCodes error -match glob -result {startup_settling: * outside 5 to 5.4 V, *}

#---- crossings

set record [meas::read_record [case comparator_positive.dat]]
set times  [meas::times $record]
set strobe [meas::column $record v(strobe)]

test waveform-3.5 {every strobe edge is found once} -body {
    list [llength [meas::crossings $times $strobe 0.9 rise]] \
         [llength [meas::crossings $times $strobe 0.9 fall]] \
         [llength [meas::crossings $times $strobe 0.9]]
} -result {80 80 160}

test waveform-3.6 {crossings are interpolated} -body {
    lindex [meas::crossings $times $strobe 0.9 rise] 1
} -match within -result {25.25e-9 1e-15}

test waveform-3.7 {an unknown direction fails} -body {
    meas::crossings $times $strobe 0.9 up
} -returnCodes error -result {crossings: direction must be rise, fall or either, not "up"}

#---- dips

set record [meas::read_record [case dips.dat]]
set times  [meas::times $record]
set vout   [meas::column $record v(vout)]

test waveform-4.1 {the deepest dip is picked} -body {
    set dip [meas::largest_dip $times $vout {100e-9 200e-9 300e-9} 20e-9 0.5e-9]
    list [within {0.035 1e-6} [dict get $dip dip]] [dict get $dip time]
} -result {1 200e-9}

test waveform-4.2 {the deepest dip is picked in reverse order too} -body {
    set dip [meas::largest_dip $times $vout {300e-9 200e-9 100e-9} 20e-9 0.5e-9]
    list [within {0.035 1e-6} [dict get $dip dip]] [dict get $dip time]
} -result {1 200e-9}

test waveform-4.3 {the deeper of two dips either way round} -body {
    lmap events {{100e-9 300e-9} {300e-9 100e-9}} {
        dict get [meas::largest_dip $times $vout $events 20e-9 0.5e-9] time
    }
} -result {100e-9 100e-9}

# Each dip starts exactly at its event, so a reference taken after the event
# would read about 6 mV less.
test waveform-4.4 {the reference is taken ahead of the event} -body {
    dict get [meas::largest_dip $times $vout {200e-9} 20e-9 0.5e-9] dip
} -match within -result {0.035 1e-6}

test waveform-4.5 {a window past the record fails} -body {
    meas::largest_dip $times $vout {390e-9} 20e-9
} -returnCodes error -match glob -result {window: * runs outside the record *}

#---- pump requests

set record  [meas::read_record [case requests.dat]]
set times   [meas::times $record]
set phase   [meas::column $record v(xdut.pa)]
set request [meas::column $record v(xdut.pump)]
set capture [meas::column $record v(xdut.xclkgen.capture)]

test waveform-5.1 {the toggle at 100 ns has no request} -body {
    meas::unrequested $times $phase $request $capture 0.9
} -match within -result {100e-9 0.2e-9}

test waveform-5.2 {a request held high covers every toggle} -body {
    meas::unrequested $times $phase [lrepeat [llength $times] 1.8] $capture 0.9
} -result {}

test waveform-5.3 {a request held low leaves all four toggles} -body {
    llength [meas::unrequested $times $phase [lrepeat [llength $times] 0.0] $capture 0.9]
} -result 4

test waveform-5.4 {a request that falls between capture and toggle is late} -body {
    meas::late_requests $times $phase $request $capture 0.9
} -match within -result {240e-9 0.2e-9}

set race [lmap t $times {expr {$t < 94.5e-9 ? 1.8 : 0.0}}]

test waveform-5.6 {a request that falls 0.5 ns before the capture edge was taken} -body {
    lmap found [list [meas::unrequested $times $phase $race $capture 0.9] \
                     [meas::late_requests $times $phase $race $capture 0.9]] {
        lmap time $found {format %.3g $time}
    }
} -result {{1.6e-07 2.4e-07} 1e-07}

set early [lmap t $times {expr {$t < 93e-9 ? 1.8 : 0.0}}]

test waveform-5.7 {a request that falls 2 ns before the capture edge was not} -body {
    llength [meas::unrequested $times $phase $early $capture 0.9]
} -result 3

test waveform-5.5 {a toggle with no capture edge before it fails} -body {
    meas::unrequested $times $phase $request [lrepeat [llength $times] 0.0] 0.9
} -returnCodes error -match glob -result {capture_before: no rising capture edge before *}

cleanupTests
