#------------------------------------------------------------------------------
# extremes.tcl  worst probe from node-pair extremes written by ngspice
#------------------------------------------------------------------------------

namespace eval meas {}

#---- reading

# A header line, then one line a node pair: node_a node_b maximum minimum,
# the extremes of v(node_a) - v(node_b) over the whole record. Returns a dict
# {node_a node_b} -> {maximum minimum}.
proc meas::read_extremes {path} {
    if {![file isfile $path]} {
        error "read_extremes: no such file: $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    if {[lindex $lines 0] ne "node_a node_b maximum minimum"} {
        error "read_extremes: $path does not start with the header\
               \"node_a node_b maximum minimum\""
    }
    set extremes [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "read_extremes: $path line $number has [llength $fields] fields, not 4"
        }
        lassign $fields a b high low
        foreach value [list $high $low] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "read_extremes: $path line $number: \"$value\" is not a number"
            }
        }
        if {$high < $low} {
            error "read_extremes: $path line $number: maximum $high is below minimum $low"
        }
        dict set extremes [list $a $b] [list $high $low]
    }
    if {[dict size $extremes] == 0} {
        error "read_extremes: $path has no node pairs"
    }
    return $extremes
}

#---- worst probe

# Probes are {name nodeA nodeB}. With signed 0 the figure of a probe is the
# largest |v(A) - v(B)|, with signed 1 the largest v(A) - v(B). Returns the
# worst as a dict of name and value. A probe whose pair is missing is an
# error, never a zero.
proc meas::worst_extreme {extremes probes signed} {
    if {[llength $probes] == 0} {
        error "worst_extreme: no probes"
    }
    set worst {}
    foreach probe $probes {
        lassign $probe name a b
        if {[dict exists $extremes [list $a $b]]} {
            lassign [dict get $extremes [list $a $b]] high low
        } elseif {[dict exists $extremes [list $b $a]]} {
            lassign [dict get $extremes [list $b $a]] reverse_high reverse_low
            set high [expr {-$reverse_low}]
            set low  [expr {-$reverse_high}]
        } else {
            error "worst_extreme: no extremes for $name ($a, $b)"
        }
        set value [expr {$signed ? $high : max($high, -$low)}]
        if {$worst eq "" || $value > [dict get $worst value]} {
            set worst [dict create name $name value $value]
        }
    }
    return $worst
}
