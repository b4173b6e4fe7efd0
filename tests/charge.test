#------------------------------------------------------------------------------
# charge.test  reverse charge per toggle
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Intervals of 2 %, 4 % and 8.333 % reverse charge. The 8.333 % pulse swings
# from +0.2 mA to -0.05 mA within one step, so its 0.9 pC forward and
# 0.075 pC reverse come out right only if that step is split at its zero.
set toggles {0 50e-9 100e-9 150e-9}

proc charge {name toggles} {
    set record [meas::read_record [case $name]]
    return [meas::reverse_charge [meas::times $record] [meas::column $record i(vswitch)] $toggles]
}

test charge-1.1 {worst interval last} -body {
    set worst [charge reverse_late.dat $toggles]
    list [within {8.3333 1e-3} [dict get $worst percent]] [dict get $worst from]
} -result {1 100e-9}

test charge-1.2 {worst interval first} -body {
    set worst [charge reverse_early.dat $toggles]
    list [within {8.3333 1e-3} [dict get $worst percent]] [dict get $worst from]
} -result {1 0}

test charge-1.3 {a step across zero is split at its zero} -body {
    set worst [charge reverse_early.dat $toggles]
    list [within {0.9e-12 1e-18} [dict get $worst forward]] [within {0.075e-12 1e-18} [dict get $worst reverse]]
} -result {1 1}

test charge-1.4 {the two smaller intervals in both orders} -body {
    list [dict get [charge reverse_late.dat {0 50e-9 100e-9}] percent] \
         [dict get [charge reverse_early.dat {50e-9 100e-9 150e-9}] percent]
} -match glob -result {4.0000* 4.0000*}

test charge-1.5 {a percentage off by a factor of 2 fails the match} -body {
    set percent [dict get [charge reverse_late.dat $toggles] percent]
    list [within {8.3333 1e-3} [expr {2 * $percent}]] [within {8.3333 1e-3} [expr {0.5 * $percent}]]
} -result {0 0}

test charge-2.1 {an interval without forward charge fails} -body {
    charge reverse_late.dat {100e-9 150e-9 160e-9}
} -returnCodes error -result {reverse_charge: no forward charge between 150e-9 and 160e-9}

test charge-2.2 {one toggle time is not an interval} -body {
    charge reverse_late.dat {50e-9}
} -returnCodes error -result {reverse_charge: needs at least two toggle times}

test charge-2.3 {toggle times must increase} -body {
    charge reverse_late.dat {50e-9 0}
} -returnCodes error -result {reverse_charge: toggle times must increase (50e-9 then 0)}

cleanupTests
