#------------------------------------------------------------------------------
# stress.tcl  5 V device stress probes and their maxima
#------------------------------------------------------------------------------

namespace eval meas {
    variable five_volt_models {
        sky130_fd_pr__nfet_g5v0d10v5
        sky130_fd_pr__pfet_g5v0d10v5
    }
}

#---- maxima

# A probe is {name nodeA nodeB}. Both return a dict of name, value and time
# for the largest |v(A) - v(B)| or the largest signed v(A) - v(B).
proc meas::stress_maximum {record probes} {
    return [meas::probe_extreme $record $probes 0]
}

proc meas::forward_maximum {record probes} {
    return [meas::probe_extreme $record $probes 1]
}

# Each node pair is computed once, in one order, because a record can hold
# hundreds of thousands of rows and the probes of one cell share many pairs.
proc meas::probe_extreme {record probes signed} {
    if {[llength $probes] == 0} {
        error "stress: no probes"
    }
    set times [meas::times $record]
    set pairs [dict create]
    set worst {}
    foreach probe $probes {
        if {[llength $probe] != 3} {
            error "stress: a probe is {name nodeA nodeB}, not {$probe}"
        }
        lassign $probe name node_a node_b

        # lowest and highest difference, with their rows
        set pair [lsort [list $node_a $node_b]]
        if {![dict exists $pairs $pair]} {
            set differences [lmap a [meas::node_voltage $record [lindex $pair 0]] \
                                  b [meas::node_voltage $record [lindex $pair 1]] {expr {$a - $b}}]
            set order [lsort -real -indices $differences]
            set first [lindex $order 0]
            set last  [lindex $order end]
            dict set pairs $pair [list [lindex $differences $first] $first \
                                       [lindex $differences $last] $last]
        }
        lassign [dict get $pairs $pair] low low_row high high_row
        if {$node_a ne [lindex $pair 0]} {
            lassign [list [expr {-$high}] $high_row [expr {-$low}] $low_row] \
                low low_row high high_row
        }

        if {$signed || $high >= -$low} {
            set value $high
            set row   $high_row
        } else {
            set value [expr {-$low}]
            set row   $low_row
        }
        if {$worst eq "" || $value > [dict get $worst value]} {
            set worst [dict create name $name value $value time [lindex $times $row]]
        }
    }
    return $worst
}

# Ground reads as zero. A node is saved as v(node) or, with a bare save, as
# node.
proc meas::node_voltage {record node} {
    if {[string tolower $node] in {0 gnd}} {
        return [lrepeat [llength [meas::times $record]] 0.0]
    }
    if {[dict exists $record columns [string tolower $node]]} {
        return [meas::column $record $node]
    }
    return [meas::column $record "v($node)"]
}

#---- probe table

# Sources a probe table in a child interpreter and returns a dict of
# instances (cell -> instance paths) and probes
# ({cell device drain gate source} rows).
proc meas::load_probe_table {path} {
    if {![file isfile $path]} {
        error "load_probe_table: no such file: $path"
    }
    set interpreter [interp create]
    try {
        $interpreter eval [list source $path]
        foreach name {stress_instances stress_probes} {
            if {![$interpreter eval [list info exists $name]]} {
                error "load_probe_table: $path does not set $name"
            }
        }
        set instances [$interpreter eval {set stress_instances}]
        set probes    [$interpreter eval {set stress_probes}]
    } finally {
        interp delete $interpreter
    }

    if {[llength $instances] % 2} {
        error "load_probe_table: stress_instances in $path is not a list of\
               cell and path pairs"
    }
    set number 0
    foreach row $probes {
        incr number
        if {[llength $row] != 5} {
            error "load_probe_table: stress_probes row $number in $path is {$row},\
                   not {cell device drain gate source}"
        }
    }
    return [dict create \
        instances [dict map {cell paths} [string tolower $instances] {list {*}$paths}] \
        probes    [lmap row [string tolower $probes] {list {*}$row}]]
}

# Probes {path.device.vgs gate source}, .vgd and .vds for every row at every
# instance path of its cell, with nodes named as ngspice names them.
proc meas::expand_probes {table netlist top {prefix ""}} {
    set instances [dict get $table instances]
    set probes {}
    foreach row [dict get $table probes] {
        lassign $row cell device drain gate source
        if {![dict exists $instances $cell]} {
            error "expand_probes: cell $cell has no stress_instances entry"
        }
        foreach path [dict get $instances $cell] {
            set full [lmap node [list $drain $gate $source] {
                meas::node_path $netlist $top $path $node $prefix
            }]
            lassign $full d g s
            set name $path.$device
            lappend probes [list $name.vgs $g $s] [list $name.vgd $g $d] [list $name.vds $d $s]
        }
    }
    return $probes
}

# Everything that keeps the table from covering every 5 V device: devices
# without a row, cells without instance paths, rows that name no 5 V device or
# other nodes than the netlist, and paths that lead elsewhere (when top is
# given). An empty list means the table is complete.
proc meas::check_probe_table {netlist table {top ""}} {
    variable five_volt_models
    set problems {}
    set instances [dict get $table instances]

    # rows against the netlist
    set covered {}
    foreach row [dict get $table probes] {
        lassign $row cell device drain gate source
        if {![dict exists $netlist $cell devices $device]
                || [dict get $netlist $cell devices $device model] ni $five_volt_models} {
            lappend problems "row {$row} names no 5 V device"
            continue
        }
        lappend covered $cell.$device
        lassign [dict get $netlist $cell devices $device nodes] d g s
        if {$gate ne $g || [lsort [list $drain $source]] ne [lsort [list $d $s]]} {
            lappend problems "row {$row} has drain gate source $drain $gate $source,\
                              the netlist has $d $g $s"
        }
    }

    # devices against the rows
    dict for {cell body} $netlist {
        set five_volt 0
        dict for {device instance} [dict get $body devices] {
            if {[dict get $instance model] ni $five_volt_models} continue
            set five_volt 1
            if {"$cell.$device" ni $covered} {
                lappend problems "$cell $device ([dict get $instance model]) has no stress probe"
            }
        }
        if {$five_volt && (![dict exists $instances $cell]
                           || [llength [dict get $instances $cell]] == 0)} {
            lappend problems "cell $cell has 5 V devices and no stress_instances entry"
        }
    }

    # instance paths
    if {$top ne "" && ![dict exists $netlist $top]} {
        lappend problems "no top cell $top"
    } elseif {$top ne ""} {
        dict for {cell paths} $instances {
            foreach path $paths {
                if {[catch {meas::cell_at $netlist $top $path} found]} {
                    lappend problems "stress_instances path $path: $found"
                } elseif {$found ne $cell} {
                    lappend problems "stress_instances path $path is a $found, not a $cell"
                }
            }
        }
    }
    return $problems
}
