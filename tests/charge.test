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

#---- swapped sign and garbled records

test charge-3.1 {a swapped sign reads the reverse pulse as the packet} -body {
    set record [meas::read_record [case reverse_late.dat]]
    set negated [lmap value [meas::column $record i(vswitch)] {expr {-$value}}]
    set worst [meas::reverse_charge [meas::times $record] $negated $toggles]
    list [within {5000 1e-3} [dict get $worst percent]] [dict get $worst from]
} -result {1 0}

test charge-3.2 {a garbled record fails} -body {
    charge garbled_nan.dat $toggles
} -returnCodes error -match glob -result {read_record: *}

test charge-3.3 {a missing record fails} -body {
    charge no_such_record.dat $toggles
} -returnCodes error -match glob -result {read_record: no such file: *}

#---- charge per toggle

# Net charge per interval is 0.98, 0.96 and 0.825 pC, 0.921667 pC on average.
proc net {name toggles} {
    set record [meas::read_record [case $name]]
    return [meas::charge_per_toggle [meas::times $record] [meas::column $record i(vswitch)] $toggles]
}

test charge-4.1 {mean net charge, late record} -body {
    within {0.921667e-12 1e-18} [net reverse_late.dat $toggles]
} -result 1

test charge-4.2 {mean net charge, early record} -body {
    within {0.921667e-12 1e-18} [net reverse_early.dat $toggles]
} -result 1

test charge-4.3 {one interval alone, in both records} -body {
    list [within {0.98e-12 1e-18} [net reverse_late.dat {0 50e-9}]] \
         [within {0.98e-12 1e-18} [net reverse_early.dat {100e-9 150e-9}]]
} -result {1 1}

test charge-4.4 {toggle times must increase} -body {
    net reverse_late.dat {50e-9 0}
} -returnCodes error -result {charge_per_toggle: toggle times must increase (50e-9 then 0)}

#---- end of a transfer

# The 0.2 mA triangle falls to zero from 15 to 20 ns, so it passes 2 % of
# its peak at 19.9 ns. The swing pulse falls from 0.2 mA to -0.05 mA from
# 115 to 120 ns and passes 4 uA at 118.92 ns.
proc transfer_end {name from to} {
    set record [meas::read_record [case $name]]
    return [meas::transfer_end [meas::times $record] [meas::column $record i(vswitch)] $from $to 0.02]
}

test charge-5.1 {end of a triangle} -body {
    within {19.9e-9 1e-13} [transfer_end reverse_late.dat 0 50e-9]
} -result 1

test charge-5.2 {end of a pulse that swings negative} -body {
    within {118.92e-9 1e-13} [transfer_end reverse_late.dat 100e-9 150e-9]
} -result 1

test charge-5.3 {the reverse pulse after a transfer does not end it} -body {
    within {69.9e-9 1e-13} [transfer_end reverse_late.dat 50e-9 100e-9]
} -result 1

test charge-5.4 {an interval without forward current fails} -body {
    transfer_end reverse_late.dat 30e-9 33e-9
} -returnCodes error -result {transfer_end: no forward current between 30e-9 and 33e-9}

cleanupTests
