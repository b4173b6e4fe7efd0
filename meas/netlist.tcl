#------------------------------------------------------------------------------
# netlist.tcl  subcircuits, ports and x-instances of SPICE cells
#------------------------------------------------------------------------------

namespace eval meas {}

#---- reading

# Returns a dict cell -> {ports {...} devices {name {nodes {...} model ...
# parameters {...}}}}
# with every name in lower case, as ngspice folds them.
proc meas::read_netlist {paths} {
    set cells [dict create]
    foreach path $paths {
        if {![file isfile $path]} {
            error "read_netlist: no such file: $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel

        # join continuation lines, drop comments
        set statements {}
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            regsub {\s[$;].*$} $line {} line
            if {[string index $line 0] eq "+"} {
                if {[llength $statements] == 0} {
                    error "read_netlist: $path line $number continues nothing"
                }
                lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            } else {
                lappend statements [list $number $line]
            }
        }

        set cell {}
        foreach statement $statements {
            lassign $statement number line
            regsub -all {\s*=\s*} [string tolower $line] = line
            set tokens [regexp -all -inline {\S+} $line]
            set keyword [lindex $tokens 0]

            if {$keyword eq ".subckt"} {
                if {$cell ne ""} {
                    error "read_netlist: $path line $number opens a cell inside $cell"
                }
                set cell [lindex $tokens 1]
                if {[dict exists $cells $cell]} {
                    error "read_netlist: $path line $number defines $cell again"
                }
                dict set cells $cell ports [meas::bare_nodes [lrange $tokens 2 end]]
                dict set cells $cell devices [dict create]
            } elseif {$keyword eq ".ends"} {
                if {$cell eq ""} {
                    error "read_netlist: $path line $number closes no cell"
                }
                set cell {}
            } elseif {$cell ne "" && [string index $keyword 0] eq "x"} {
                if {[dict exists $cells $cell devices $keyword]} {
                    error "read_netlist: $path line $number repeats $keyword in $cell"
                }
                set nodes [meas::bare_nodes [lrange $tokens 1 end]]
                if {[llength $nodes] < 2} {
                    error "read_netlist: $path line $number has no model: $line"
                }
                dict set cells $cell devices $keyword \
                    [dict create nodes [lrange $nodes 0 end-1] model [lindex $nodes end] \
                         parameters [lrange $tokens [llength $nodes]+1 end]]
            }
        }
        if {$cell ne ""} {
            error "read_netlist: $path ends inside $cell (no .ends)"
        }
    }
    return $cells
}

# Tokens up to the first parameter.
proc meas::bare_nodes {tokens} {
    set nodes {}
    foreach token $tokens {
        if {[string first = $token] >= 0 || $token eq "params:"} break
        lappend nodes $token
    }
    return $nodes
}

#---- hierarchy

# Full ngspice name of a local node of the cell found at an instance path
# (xstage1 or xcore.xstage1) below top. A port resolves to the net on it one
# level up. A port of top itself keeps its name, so the bench must name the
# nets on the top cell after its ports.
proc meas::node_path {netlist top path node {prefix ""}} {
    set node [string tolower $node]
    set cell [string tolower $top]
    if {![dict exists $netlist $cell]} {
        error "node_path: no cell $top"
    }

    # walk down
    set chain {}
    foreach name [split [string tolower $path] .] {
        if {![dict exists $netlist $cell devices $name]} {
            error "node_path: no instance $name in cell $cell (path $path)"
        }
        set instance [dict get $netlist $cell devices $name]
        set child [dict get $instance model]
        if {![dict exists $netlist $child]} {
            error "node_path: $name in cell $cell is a $child, not a cell (path $path)"
        }
        set nodes [dict get $instance nodes]
        if {[llength $nodes] != [llength [dict get $netlist $child ports]]} {
            error "node_path: $name in cell $cell has [llength $nodes] nodes,\
                   $child has [llength [dict get $netlist $child ports]] ports"
        }
        lappend chain [list $cell $name $nodes]
        set cell $child
    }

    # walk up through ports
    set level [llength $chain]
    while {$level > 0 && $node ni {0 gnd}} {
        set index [lsearch -exact [dict get $netlist $cell ports] $node]
        if {$index < 0} break
        incr level -1
        lassign [lindex $chain $level] cell name nodes
        set node [lindex $nodes $index]
    }

    if {$node in {0 gnd}} {
        return $node
    }
    if {$level == 0 && $node in [dict get $netlist $cell ports]} {
        return $node
    }
    set names [lmap link [lrange $chain 0 $level-1] {lindex $link 1}]
    if {$prefix ne ""} {
        set names [linsert $names 0 [string tolower $prefix]]
    }
    return [join [concat $names [list $node]] .]
}

# The cell that an instance path below top refers to.
proc meas::cell_at {netlist top path} {
    set cell [string tolower $top]
    foreach name [split [string tolower $path] .] {
        if {![dict exists $netlist $cell devices $name]} {
            error "cell_at: no instance $name in cell $cell (path $path)"
        }
        set cell [dict get $netlist $cell devices $name model]
    }
    return $cell
}
