#------------------------------------------------------------------------------
# stress.test  stress and forward-bias maxima over probes
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Probe gate reads +4.0 V and -5.0 V, probe rail +4.5 V. The early record is
# the late one mirrored in time.
set probes {
    {gate xstage1.gna xstage1.fa}
    {rail v1          0}
}
set swapped [lreverse $probes]

proc rounded {result} {
    return [list [dict get $result name] [format %.6g [dict get $result value]] \
                 [format %.6g [dict get $result time]]]
}

#---- largest magnitude

set late  [meas::read_record [case stress_late.dat]]
set early [meas::read_record [case stress_early.dat]]

test stress-1.1 {largest magnitude, late record} -body {
    rounded [meas::stress_maximum $late $probes]
} -result {gate 5 6e-09}

test stress-1.2 {largest magnitude, late record, probes swapped} -body {
    rounded [meas::stress_maximum $late $swapped]
} -result {gate 5 6e-09}

test stress-1.3 {largest magnitude, early record} -body {
    rounded [meas::stress_maximum $early $probes]
} -result {gate 5 4e-09}

test stress-1.4 {largest magnitude, early record, probes swapped} -body {
    rounded [meas::stress_maximum $early $swapped]
} -result {gate 5 4e-09}

#---- largest signed difference

test stress-2.1 {largest forward bias, late record} -body {
    rounded [meas::forward_maximum $late $probes]
} -result {rail 4.5 8e-09}

test stress-2.2 {largest forward bias, late record, probes swapped} -body {
    rounded [meas::forward_maximum $late $swapped]
} -result {rail 4.5 8e-09}

test stress-2.3 {largest forward bias, early record} -body {
    rounded [meas::forward_maximum $early $probes]
} -result {rail 4.5 2e-09}

test stress-2.4 {largest forward bias, early record, probes swapped} -body {
    rounded [meas::forward_maximum $early $swapped]
} -result {rail 4.5 2e-09}

test stress-2.5 {a reversed probe reads the other sign} -body {
    rounded [meas::forward_maximum $late {{gate xstage1.fa xstage1.gna}}]
} -result {gate 5 6e-09}

test stress-2.6 {one node pair in both orders} -body {
    list [rounded [meas::forward_maximum $late {{ahead xstage1.gna xstage1.fa} {behind xstage1.fa xstage1.gna}}]] \
         [rounded [meas::forward_maximum $late {{behind xstage1.fa xstage1.gna} {ahead xstage1.gna xstage1.fa}}]]
} -result {{behind 5 6e-09} {behind 5 6e-09}}

#---- failures

test stress-3.1 {a node that was not saved fails} -body {
    meas::stress_maximum $late {{gate xstage1.gnb xstage1.fa}}
} -returnCodes error -match glob -result {column: no column "v(xstage1.gnb)" in *}

test stress-3.2 {a malformed probe fails} -body {
    meas::stress_maximum $late {{gate xstage1.gna}}
} -returnCodes error -result {stress: a probe is {name nodeA nodeB}, not {gate xstage1.gna}}

test stress-3.3 {no probes fails} -body {
    meas::forward_maximum $late {}
} -returnCodes error -result {stress: no probes}

cleanupTests
