#------------------------------------------------------------------------------
# pause.tcl  pump states read from a pause record
#------------------------------------------------------------------------------

namespace eval meas {
    # Nodes that the restart deck presets, named for phase A lifted. The
    # transfer PMOS n-wells (wa, wb) float at rest with both selectors off,
    # so they are preset too, although the cell does not ask for them.
    variable pause_nodes {
        v(vout) v(xdut.v1)
        v(xdut.xstage1.fa)  v(xdut.xstage1.fb)  v(xdut.xstage1.gna)  v(xdut.xstage1.gnb)
        v(xdut.xstage1.lua) v(xdut.xstage1.luab) v(xdut.xstage1.lub) v(xdut.xstage1.lubb)
        v(xdut.xstage1.pwa) v(xdut.xstage1.pwb) v(xdut.xstage1.wa)   v(xdut.xstage1.wb)
        v(xdut.xstage2.fa)  v(xdut.xstage2.fb)  v(xdut.xstage2.gna)  v(xdut.xstage2.gnb)
        v(xdut.xstage2.lua) v(xdut.xstage2.luab) v(xdut.xstage2.lub) v(xdut.xstage2.lubb)
        v(xdut.xstage2.pwa) v(xdut.xstage2.pwb) v(xdut.xstage2.wa)   v(xdut.xstage2.wb)
        v(xdut.xcomp.q)     v(xdut.xcomp.qb)
    }

    # Side names of a doubler node and their mirror
    variable pause_mirror {fa fb gna gnb lua lub luab lubb pwa pwb wa wb pga pgb}
}

#---- pause start

# Time at which EN first falls through half of VDD. A record that starts
# with EN already low starts its pause at its first sample.
proc meas::pause_start {record vdd} {
    set times [meas::times $record]
    set enable [meas::column $record v(en)]
    if {[lindex $enable 0] < $vdd / 2} {
        return [lindex $times 0]
    }
    set falls [meas::crossings $times $enable [expr {$vdd / 2}] fall]
    if {[llength $falls] == 0} {
        error "pause_start: EN never falls in [dict get $record file]"
    }
    return [lindex $falls 0]
}

# The pump phase must hold once EN is low. A toggle taken on the edge just
# before EN fell has moved PA within the settle time.
proc meas::held_phase {record vdd start {settle 100e-9}} {
    set times [meas::times $record]
    set phase [meas::column $record v(xdut.pa)]
    foreach time [meas::crossings $times $phase [expr {$vdd / 2}]] {
        if {$time > $start + $settle} {
            error "held_phase: PA moves at $time s, after EN fell at $start s"
        }
    }
    return [expr {[meas::value_at $times $phase [expr {$start + $settle}]] > $vdd / 2 ? "a" : "b"}]
}

# Time of the last CLK edge when the clock stops more than two periods
# before the end of the record, or an empty string while it runs.
proc meas::clock_stop {record vdd {period 50e-9}} {
    set times [meas::times $record]
    set edges [meas::crossings $times [meas::column $record v(clk)] [expr {$vdd / 2}]]
    if {[llength $edges] == 0} {
        return [lindex $times 0]
    }
    if {[lindex $edges end] < [lindex $times end] - 2 * $period} {
        return [lindex $edges end]
    }
    return ""
}

#---- pause levels

# First time after start at which VOUT falls through level, or an empty
# string when the record never gets there.
proc meas::pause_reaches {record start level} {
    set times [meas::times $record]
    foreach time [meas::crossings $times [meas::column $record v(vout)] $level fall] {
        if {$time >= $start} {
            return $time
        }
    }
    return ""
}

#---- pump state

# Node name with its doubler side mirrored, for a record held with phase B
# lifted, so that every state reads as phase A lifted.
proc meas::mirrored {name} {
    variable pause_mirror
    if {[regexp {^(v\(xdut\.xstage[12]\.)([a-z]+)\)$} $name -> path node]} {
        set index [lsearch -exact $pause_mirror $node]
        if {$index >= 0} {
            return "$path[lindex $pause_mirror [expr {$index ^ 1}]])"
        }
    }
    return $name
}

# Every preset node at time, as a dict in the order of pause_nodes.
proc meas::pause_state {record time side} {
    variable pause_nodes
    set times [meas::times $record]
    set state [dict create]
    foreach name $pause_nodes {
        set source [expr {$side eq "a" ? $name : [meas::mirrored $name]}]
        dict set state $name [meas::value_at $times [meas::column $record $source] $time]
    }
    return $state
}
