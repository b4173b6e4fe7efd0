#------------------------------------------------------------------------------
# switch.test  switch drive, output steps, extremes and SPICE numbers
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

#---- least drive while conducting

set record [meas::read_record [case drive.dat]]
set times  [meas::times $record]

test switch-1.1 {least drive inside the on windows, edges guarded} -body {
    dict get [meas::least_while $times [meas::column $record vgs] [meas::column $record v(ga)] 0.9 3e-9] value
} -match within -result {2.8 1e-9}

test switch-1.2 {the least drive is found where it lies} -body {
    dict get [meas::least_while $times [meas::column $record vgs] [meas::column $record v(ga)] 0.9 3e-9] time
} -match within -result {120e-9 0.01e-9}

test switch-1.3 {without the guard the edge dip is taken} -body {
    dict get [meas::least_while $times [meas::column $record vgs] [meas::column $record v(ga)] 0.9 0.5e-9] value
} -match within -result {2.5 1e-9}

test switch-1.4 {a phase never on for two guards fails} -body {
    meas::least_while $times [meas::column $record vgs] [meas::column $record v(ga)] 0.9 15e-9
} -returnCodes error -match glob -result {least_while: the phase is never above 0.9 *}

test switch-1.5 {a window shorter than one step at the record end counts} -body {
    set short_times  {0.0 1e-9 2e-9 3e-9}
    set short_phase  {0.0 0.0 0.0 1.8}
    set short_drive  {0.0 0.0 3.0 2.0}
    dict get [meas::least_while $short_times $short_drive $short_phase 0.9 0.2e-9] value
} -match within -result {2.2 1e-9}

#---- output steps

set record [meas::read_record [case steps.dat]]
set times  [meas::times $record]
set vout   [meas::column $record v(vout)]

test switch-2.1 {steps 20 ns after each toggle, droop included} -body {
    lmap step [meas::steps_at $times $vout {100e-9 200e-9 300e-9} 20e-9] {
        format %.5f $step
    }
} -result {0.01799 0.03299 0.00799}

test switch-2.2 {a step off by a factor of 2 fails the match} -body {
    set step [lindex [meas::steps_at $times $vout {200e-9} 20e-9] 0]
    list [within {0.03299 0.2e-3} $step] [within {0.03299 0.2e-3} [expr {2 * $step}]]
} -result {1 0}

test switch-2.3 {a step past the record fails} -body {
    meas::steps_at $times $vout {390e-9} 20e-9
} -returnCodes error -match glob -result {value_at: time * lies outside the record *}

test switch-2.4 {no events fails} -body {
    meas::steps_at $times $vout {} 20e-9
} -returnCodes error -result {steps_at: no events}

#---- node-pair extremes

set extremes [meas::read_extremes [case extremes.dat]]

test switch-3.1 {the larger |.| comes through a minimum, in both orders} -body {
    list [meas::worst_extreme $extremes {{p1 x.g x.s} {p2 y.g y.s}} 0] \
         [meas::worst_extreme $extremes {{p2 y.g y.s} {p1 x.g x.s}} 0]
} -result {{name p2 value 4.2} {name p2 value 4.2}}

test switch-3.2 {signed worst in both orders} -body {
    list [meas::worst_extreme $extremes {{j1 x.a x.k} {j2 y.a y.k}} 1] \
         [meas::worst_extreme $extremes {{j2 y.a y.k} {j1 x.a x.k}} 1]
} -result {{name j1 value 0.55} {name j1 value 0.55}}

test switch-3.3 {a probe named in the other order reads the swapped pair} -body {
    list [dict get [meas::worst_extreme $extremes {{p x.s x.g}} 0] value] \
         [dict get [meas::worst_extreme $extremes {{p x.s x.g}} 1] value]
} -result {3.0 1.0}

test switch-3.4 {a probe without extremes fails} -body {
    meas::worst_extreme $extremes {{p1 x.g x.s} {p9 z.g z.s}} 0
} -returnCodes error -result {worst_extreme: no extremes for p9 (z.g, z.s)}

test switch-3.5 {no probes fails} -body {
    meas::worst_extreme $extremes {} 0
} -returnCodes error -result {worst_extreme: no probes}

foreach {number name message} {
    1 missing.dat          {read_extremes: no such file: *missing.dat}
    2 extremes_header.dat  {read_extremes: * does not start with the header *}
    3 extremes_cut.dat     {read_extremes: * line 3 has 3 fields, not 4}
    4 extremes_number.dat  {read_extremes: * line 3: "nan" is not a number}
    5 extremes_order.dat   {read_extremes: * line 2: maximum -1.0 is below minimum 3.0}
    6 extremes_empty.dat   {read_extremes: * has no node pairs}
} {
    test switch-4.$number "garbled extremes fail: $name" -body {
        meas::read_extremes [case $name]
    } -returnCodes error -match glob -result $message
}

#---- SPICE numbers

test switch-5.1 {scale suffixes} -body {
    lmap text {10u 0 1.5meg 2k 3e-6 100p} {format %.6g [meas::number $text]}
} -result {1e-05 0 1.5e+06 2000 3e-06 1e-10}

test switch-5.2 {milli is not mega} -body {
    list [meas::number 1m] [meas::number 1meg]
} -result {0.001 1000000.0}

test switch-5.3 {a word is not a number} -body {
    meas::number 10uA
} -returnCodes error -result {number: "10ua" is not a SPICE number}

cleanupTests
