#------------------------------------------------------------------------------
# cells.test  device rules every cell must keep
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set netlist [meas::read_netlist [lsort [glob -directory [file join $root cells] *.spice]]]

proc devices_lacking {netlist test} {
    set found {}
    dict for {cell body} $netlist {
        dict for {device instance} [dict get $body devices] {
            if {[apply $test $instance]} {
                lappend found $cell.$device
            }
        }
    }
    return $found
}

test cells-1.1 {every MOSFET carries ad, as, pd and ps} -body {
    devices_lacking $netlist {{instance} {
        if {![string match *fet* [dict get $instance model]]} { return 0 }
        set names [lmap pair [dict get $instance parameters] {lindex [split $pair =] 0}]
        foreach parameter {ad as pd ps} {
            if {$parameter ni $names} { return 1 }
        }
        return 0
    }}
} -result {}

test cells-1.2 {no kit device is multiplied with m or mult} -body {
    devices_lacking $netlist {{instance} {
        if {![string match sky130_fd_pr__* [dict get $instance model]]} { return 0 }
        set names [lmap pair [dict get $instance parameters] {lindex [split $pair =] 0}]
        return [expr {"m" in $names || "mult" in $names}]
    }}
} -result {}

cleanupTests
