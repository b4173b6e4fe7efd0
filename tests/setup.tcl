#------------------------------------------------------------------------------
# setup.tcl  shared set-up for the measurement tests
#------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

configure -tmpdir [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas meas.tcl]

#---- tolerance match

# The expected result is {value tolerance}.
proc within {expected actual} {
    lassign $expected value tolerance
    return [expr {abs($actual - $value) <= $tolerance}]
}
customMatch within within

proc case {name} {
    global cases
    return [file join $cases $name]
}
