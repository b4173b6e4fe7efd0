#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# pause_state.tcl  decay and restart presets from pause records
#------------------------------------------------------------------------------

namespace eval meas {
    variable reference_corner tt
}

#---- reading

# Tcl takes nan, inf and hex for doubles, and none is a level.
proc meas::plain_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# One pause_state.txt, as post_pause.tcl writes it for each record
proc meas::read_pause_state {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    set state [dict create file $path cases {}]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![string is list $line] || [llength $line] < 2} {
            error "read_pause_state: $path: unreadable line \"$line\""
        }
        set key [lindex $line 0]
        switch -- $key {
            corner - vdd - iload - from - clock - drift {
                dict set state $key [lindex $line 1]
            }
            start - short - long - end {
                lassign $line - time nodes
                if {![meas::plain_number $time] || [llength $nodes] % 2} {
                    error "read_pause_state: $path: damaged $key line"
                }
                dict for {node value} $nodes {
                    if {![meas::plain_number $value]} {
                        error "read_pause_state: $path: $node is not a number"
                    }
                }
                dict set state cases $key [dict create time $time nodes $nodes]
            }
            default {
                error "read_pause_state: $path: unknown key \"$key\""
            }
        }
    }
    foreach key {corner vdd iload from clock drift} {
        if {![dict exists $state $key]} {
            error "read_pause_state: $path has no $key"
        }
    }
    return $state
}

#---- selection

# The record and case that a preset comes from, at one corner and load. The
# start of the pause and a short or long pause prefer a record that pumped
# before EN fell, with the clock running. The floor is the end of a record
# started from presets that has stopped falling (under 0.1 mV a
# microsecond) with VOUT below V1.
proc meas::pause_source {states corner iload name} {
    set found {}
    foreach state $states {
        if {[dict get $state corner] ne $corner || [dict get $state iload] != $iload} {
            continue
        }
        if {$name eq "floor"} {
            if {[dict get $state from] ne "preset" || ![dict exists $state cases end]} {
                continue
            }
            set nodes [dict get $state cases end nodes]
            if {abs([dict get $state drift]) > 0.1} {
                error "pause_source: [dict get $state file] still falls\
                       [dict get $state drift] mV a microsecond at its end"
            }
            if {[dict get $nodes v(vout)] >= [dict get $nodes v(xdut.v1)]} {
                error "pause_source: [dict get $state file] ends with VOUT above V1"
            }
            lappend found [list 0 $state end]
            continue
        }
        if {![dict exists $state cases $name]} continue
        if {$name eq "start" && [dict get $state from] ne "regulation"} continue
        set rank [expr {([dict get $state from] eq "regulation" ? 0 : 2)
                        + ([dict get $state clock] eq "running" ? 0 : 1)}]
        lappend found [list $rank $state $name]
    }
    if {[llength $found] == 0} {
        error "pause_source: no record gives the $name pause at $corner, iload $iload"
    }
    lassign [lindex [lsort -integer -index 0 $found] 0] - state key
    return [list $state $key]
}

# Corners other than the reference that hold the same case and load
proc meas::other_corners {states} {
    variable reference_corner
    set corners {}
    foreach state $states {
        set corner [dict get $state corner]
        if {$corner ne $reference_corner && $corner ni $corners} {
            lappend corners $corner
        }
    }
    return [lsort $corners]
}

#---- presets

# A preset is written as a level, or as an offset from the corner's own
# VDD, whichever the other corners' records follow more closely. Returns
# the text and the largest error of that form over those corners.
proc meas::preset {reference others} {
    lassign $reference vdd value
    set level 0.0
    set offset 0.0
    foreach other $others {
        lassign $other other_vdd other_value
        set level  [expr {max($level, abs($other_value - $value))}]
        set offset [expr {max($offset, abs($other_value - ($value + $other_vdd - $vdd)))}]
    }
    if {[llength $others] && $offset < $level} {
        set difference [format %.4f [expr {abs($value - $vdd)}]]
        if {$difference == 0} {
            return [list vdd $offset]
        }
        return [list "vdd [expr {$value < $vdd ? "-" : "+"}] $difference" $offset]
    }
    return [list [format %.4f $value] $level]
}

# Every column is {label states-by-corner}, the reference first. Returns
# the source lines, the error table and the .ic lines.
proc meas::preset_text {columns function} {
    variable reference_corner

    set sources {}
    set nodes {}
    foreach {label by_corner} $columns {
        lassign [dict get $by_corner $reference_corner] state key
        lappend sources [meas::source_line $label $state $key]
        if {$nodes eq ""} {
            set nodes [dict keys [dict get $state cases $key nodes]]
        }
    }

    set table {}
    set presets {}
    foreach node $nodes {
        if {[meas::logic_node $node]} {
            lappend presets [meas::logic_preset $columns $node $function]
            continue
        }
        set texts {}
        set errors {}
        foreach {label by_corner} $columns {
            set reference {}
            set others {}
            dict for {corner source} $by_corner {
                lassign $source state key
                set values [dict get $state cases $key nodes]
                if {![dict exists $values $node]} {
                    error "preset_text: [dict get $state file] has no $node"
                }
                set point [list [dict get $state vdd] [dict get $values $node]]
                if {$corner eq $reference_corner} {
                    set reference $point
                } else {
                    lappend others $point
                }
            }
            lassign [meas::preset $reference $others] text worst
            lappend texts $text
            lappend errors [format %5.0f [expr {1e3 * $worst}]]
        }
        lappend table [format "*   %-22s %s" $node [join $errors " "]]
        lappend presets [format "%-22s = {%s(%s)}" $node $function [join $texts ", "]]
    }

    set lines {}
    foreach preset $presets {
        lappend lines "[expr {[llength $lines] ? "+  " : ".ic"}] $preset"
    }
    return [list $sources $table $lines]
}

# A record that pumped before EN fell comes from pause.sp, and one started
# from the state as EN fell comes from decay.sp.
# The comparator's SR latch holds its last decision, which differs from
# record to record, so it is preset to the logic level of the reference.
proc meas::logic_node {node} {
    return [string match {v(xdut.xcomp.*)} $node]
}

proc meas::logic_preset {columns node function} {
    variable reference_corner
    set texts {}
    foreach {label by_corner} $columns {
        lassign [dict get $by_corner $reference_corner] state key
        set value [dict get $state cases $key nodes $node]
        lappend texts [expr {$value > [dict get $state vdd] / 2 ? "vdd" : "0"}]
    }
    return [format "%-22s = {%s(%s)}" $node $function [join $texts ", "]]
}

proc meas::source_line {label state key} {
    set time [format %.4g [expr {1e6 * [dict get $state cases $key time]}]]
    set deck [expr {[dict get $state from] eq "regulation" ? "pause.sp" : "decay.sp"}]
    return [format "*   %-16s %s, clock %s, %s us after EN fell" \
        $label $deck [dict get $state clock] $time]
}

# Sources of one case and load at every corner, the reference first
proc meas::case_sources {states name iload} {
    variable reference_corner
    set by_corner [dict create $reference_corner \
        [meas::pause_source $states $reference_corner $iload $name]]
    foreach corner [meas::other_corners $states] {
        dict set by_corner $corner [meas::pause_source $states $corner $iload $name]
    }
    return $by_corner
}

#---- includes

proc meas::include_head {name description} {
    return [list "*[string repeat - 78]" "* $name  $description" "*[string repeat - 78]"]
}

proc meas::clock_generator_lines {} {
    return {
        "*---- clock generator, phase A lifted and EN low"
        "+   v(xdut.xclkgen.phase_master)  = {vdd}   v(xdut.xclkgen.phase_slave)  = 0"
        "+   v(xdut.xclkgen.phase)         = {vdd}   v(xdut.xclkgen.phase_b)      = 0"
        "+   v(xdut.xclkgen.enable_master) = {vdd}   v(xdut.xclkgen.enable_slave) = 0"
        "+   v(xdut.xclkgen.ens)           = 0       v(xdut.xclkgen.ens_b)        = {vdd}"
    }
}

proc meas::error_table {states labels table} {
    set corners [meas::other_corners $states]
    if {[llength $corners] == 0} {
        return [list "* No record at another corner was read, so every preset is a level."]
    }
    return [list \
        "* Each preset is a level, or an offset from VDD, whichever the records at" \
        "* [join $corners " and "] follow more closely. The largest error of that form" \
        "* there (mV), the comparator's latch aside, which takes the logic level of" \
        "* its last decision at tt:" \
        [format "*   %-22s %s" node [join [lmap label $labels {format %5s $label}] " "]] \
        {*}$table]
}

# State of the pump as EN falls, for the decay deck
proc meas::start_include {states} {
    set columns {}
    foreach iload {0 10e-6} label {"no load" "10 uA"} {
        lappend columns $label [meas::case_sources $states start $iload]
    }
    lassign [meas::preset_text $columns pumped] sources table lines

    set text [meas::include_head pause_start.inc "pump state as EN falls after regulation"]
    lappend text \
        "* Generated by meas/pause_state.tcl from the pause records of make pause," \
        "* do not edit. The deck sets iload before this include. The columns are" \
        "* no load and 10 uA, each from a pause record at tt:" \
        {*}$sources "*" {*}[meas::error_table $states {0 10u} $table] \
        "" ".func pumped(no_load, load) {iload > 0 ? load : no_load}" "" \
        "*---- pump and comparator" {*}$lines "" {*}[meas::clock_generator_lines]
    return "[join $text \n]\n"
}

# States after a short pause, a long one and at the floor, for the restart
proc meas::restart_include {states} {
    set columns {}
    foreach name {short long floor} {
        foreach iload {0 10e-6} label {"no load" "10 uA"} {
            lappend columns "$name, $label" [meas::case_sources $states $name $iload]
        }
    }
    lassign [meas::preset_text $columns paused] sources table lines

    set text [meas::include_head pause_state.inc "pump states after a pause, for a restart"]
    lappend text \
        "* Generated by meas/pause_state.tcl from the pause records of make pause," \
        "* do not edit. The deck sets vrestart and iload before this include." \
        "* vrestart 5.4 takes the short pause, 3.0 the long one and 0 the floor" \
        "* that the idle rail decays to. The columns come from pause records at tt:" \
        {*}$sources "*" \
        {*}[meas::error_table $states {s0 s10u l0 l10u f0 f10u} $table] \
        "" \
        ".func paused(short_0, short_10u, long_0, long_10u, floor_0, floor_10u)" \
        "+ {vrestart > 4 ? (iload > 0 ? short_10u : short_0)" \
        "+  : vrestart > 1 ? (iload > 0 ? long_10u : long_0)" \
        "+  : (iload > 0 ? floor_10u : floor_0)}" \
        "" "*---- pump and comparator" {*}$lines "" {*}[meas::clock_generator_lines]
    return "[join $text \n]\n"
}

#---- command
# tclsh meas/pause_state.tcl start|restart OUTPUT FOLDER...

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv mode output
    if {$mode ni {start restart} || [llength $argv] < 3} {
        puts stderr "usage: tclsh meas/pause_state.tcl start|restart OUTPUT FOLDER..."
        exit 2
    }
    set states {}
    foreach folder [lrange $argv 2 end] {
        set paths [glob -nocomplain -directory $folder -- */pause_state.txt */*/*/pause_state.txt]
        if {[llength $paths] == 0} {
            puts stderr "pause_state: no pause_state.txt under $folder"
            exit 1
        }
        foreach path [lsort $paths] {
            lappend states [meas::read_pause_state $path]
        }
    }
    set text [meas::${mode}_include $states]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}
