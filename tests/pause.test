#------------------------------------------------------------------------------
# pause.test  pause records and the restart presets drawn from them
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root meas pause_state.tcl]

set pumped [meas::read_record [case pause_pumped.dat]]
set rest   [meas::read_record [case pause_rest.dat]]
set toggle [meas::read_record [case pause_toggle.dat]]

#---- pause start, phase and clock

test pause-1.1 {the pause starts where EN falls through half of VDD} -body {
    meas::pause_start $pumped 1.8
} -match within -result {2.0005e-6 1e-12}

test pause-1.2 {a record that starts with EN low starts its pause at once} -body {
    meas::pause_start $rest 1.8
} -match within -result {0.0 0.0}

test pause-1.3 {a record whose EN never falls has no pause} -body {
    set path [makeFile "time v(en)\n0.0 1.8\n1e-6 1.8\n2e-6 1.7\n" enable_high.dat]
    meas::pause_start [meas::read_record $path] 1.8
} -returnCodes error -match glob -result {pause_start: EN never falls in *}

test pause-1.4 {a record without EN fails} -body {
    meas::pause_start [meas::read_record [case ripple.dat]] 1.8
} -returnCodes error -match glob -result {column: no column "v(en)"*}

test pause-1.5 {the held side is read from PA} -body {
    list [meas::held_phase $pumped 1.8 2.0005e-6] [meas::held_phase $rest 1.8 0.0]
} -result {a b}

test pause-1.6 {a toggle after EN fell fails the record} -body {
    meas::held_phase $toggle 1.8 2.0005e-6
} -returnCodes error -match glob -result {held_phase: PA moves at 3.000* s, after EN fell at 2.0005e-6 s}

test pause-1.7 {a clock that runs to the end has no stop} -body {
    meas::clock_stop $pumped 1.8 250e-9
} -result {}

test pause-1.8 {a stopped clock stops at its last edge} -body {
    meas::clock_stop $rest 1.8 250e-9
} -match within -result {380.25e-9 1e-15}

#---- levels

test pause-2.1 {VOUT passes 5.4 V and 3.0 V at 2.1 and 4.5 us} -body {
    list [within {2.1e-6 1e-12} [meas::pause_reaches $pumped 2.0005e-6 5.4]] \
         [within {4.5e-6 1e-12} [meas::pause_reaches $pumped 2.0005e-6 3.0]]
} -result {1 1}

test pause-2.2 {the crossing times are exact, and a factor of 2 would miss} -body {
    set time [expr {[meas::pause_reaches $pumped 2.0005e-6 3.0] - 2e-6}]
    list [within {2.5e-6 1e-12} $time] [within {2.5e-6 1e-12} [expr {2 * $time}]]
} -result {1 0}

test pause-2.3 {a level that the record never reaches gives no time} -body {
    meas::pause_reaches $rest 0.0 0.5
} -result {}

test pause-2.4 {a crossing before the pause start is not taken} -body {
    meas::pause_reaches $pumped 2.3e-6 5.4
} -result {}

#---- states

test pause-3.1 {mirrored names swap the sides of a doubler node only} -body {
    lmap name {v(xdut.xstage2.fa) v(xdut.xstage1.luab) v(xdut.xstage2.pgb) v(xdut.xstage2.clamp) v(vout) v(xdut.xcomp.q)} {
        meas::mirrored $name
    }
} -result {v(xdut.xstage2.fb) v(xdut.xstage1.lubb) v(xdut.xstage2.pga) v(xdut.xstage2.clamp) v(vout) v(xdut.xcomp.q)}

test pause-3.2 {a phase A state reads each node from its own column} -body {
    set state [meas::pause_state $pumped 3e-6 a]
    list [dict get $state v(vout)] [dict get $state v(xdut.v1)] \
         [dict get $state v(xdut.xstage2.fa)] [dict get $state v(xdut.xstage2.fb)]
} -result {4.5 3.25 2.125 2.25}

test pause-3.3 {a phase B state reads the mirrored columns} -body {
    set state [meas::pause_state $rest 1e-6 b]
    list [format %.6f [dict get $state v(vout)]] [dict get $state v(xdut.xstage2.fa)] \
         [dict get $state v(xdut.xstage2.fb)] [dict get $state v(xdut.xstage1.luab)] \
         [dict get $state v(xdut.xcomp.q)]
} -result {4.500000 2.25 2.125 1.5 3.625}

test pause-3.4 {a state past the end of the record fails} -body {
    meas::pause_state $pumped 7e-6 a
} -returnCodes error -match glob -result {value_at: time 7e-6 lies outside the record*}

#---- state files

proc state {corner iload from clock drift cases} {
    set vdd [dict get {tt 1.8 slow_cold 1.7 fast_hot 1.9} $corner]
    return [dict create file $corner-$iload-$from corner $corner vdd $vdd iload $iload \
        from $from clock $clock drift $drift cases $cases]
}

proc nodes {vout v1} {
    set result {}
    foreach node $meas::pause_nodes {
        dict set result $node 1.0
    }
    dict set result v(vout) $vout
    dict set result v(xdut.v1) $v1
    return $result
}

test pause-4.1 {a state file reads back its keys and cases} -body {
    set path [makeFile [join [list {corner tt} {vdd 1.8} {iload 0.0} {from regulation} {clock running} \
        {drift -19.9} [list short 4.9e-6 [nodes 5.4 2.94]]] \n] good_state.txt]
    set state [meas::read_pause_state $path]
    list [dict get $state corner] [dict get $state from] \
         [dict get $state cases short time] [dict get $state cases short nodes v(xdut.v1)]
} -result {tt regulation 4.9e-6 2.94}

test pause-4.2 {a state file without its load fails} -body {
    set path [makeFile [join {{corner tt} {vdd 1.8} {from preset} {clock stopped} {drift 0}} \n] no_load.txt]
    meas::read_pause_state $path
} -returnCodes error -match glob -result {read_pause_state: * has no iload}

test pause-4.3 {a damaged case line fails} -body {
    set path [makeFile [join {{corner tt} {vdd 1.8} {iload 0} {from preset} {clock stopped} {drift 0} \
        {end 1e-3 {v(vout) 1.0 v(xdut.v1)}}} \n] damaged.txt]
    meas::read_pause_state $path
} -returnCodes error -match glob -result {read_pause_state: * damaged end line}

test pause-4.4 {an unknown key fails} -body {
    set path [makeFile [join {{corner tt} {vdd 1.8} {iload 0} {from preset} {clock stopped} {drift 0} \
        {middle 1e-3 {}}} \n] unknown.txt]
    meas::read_pause_state $path
} -returnCodes error -match glob -result {read_pause_state: * unknown key "middle"}

test pause-4.5 {a node level that is not a number fails} -body {
    set path [makeFile [join {{corner tt} {vdd 1.8} {iload 0} {from preset} {clock stopped} {drift 0} \
        {end 1e-3 {v(vout) 1.0 v(xdut.v1) nan}}} \n] not_number.txt]
    meas::read_pause_state $path
} -returnCodes error -match glob -result {read_pause_state: *: v(xdut.v1) is not a number}

#---- source of each case

set states [list \
    [state tt 0 preset stopped 0.001 [dict create \
        short [dict create time 5.1e-6 nodes [nodes 5.4 3.0]] \
        long  [dict create time 290e-6 nodes [nodes 3.0 2.0]] \
        end   [dict create time 2e-3   nodes [nodes 1.1 1.7]]]] \
    [state tt 0 regulation running -20 [dict create \
        short [dict create time 4.9e-6 nodes [nodes 5.4 2.94]]]] \
    [state tt 10e-6 preset stopped 0.0 [dict create \
        short [dict create time 0.9e-6 nodes [nodes 5.4 3.07]] \
        long  [dict create time 25e-6  nodes [nodes 3.0 2.4]] \
        end   [dict create time 2e-3   nodes [nodes 0.2 1.5]]]] \
    [state tt 10e-6 regulation running -100 [dict create \
        short [dict create time 0.9e-6 nodes [nodes 5.4 3.07]]]]]

test pause-5.1 {a short pause prefers the record that pumped with the clock running} -body {
    lassign [meas::pause_source $states tt 0 short] state key
    list [dict get $state from] [dict get $state cases $key nodes v(xdut.v1)]
} -result {regulation 2.94}

test pause-5.2 {the order of the records does not change the choice} -body {
    lassign [meas::pause_source [lreverse $states] tt 0 short] state key
    dict get $state from
} -result regulation

test pause-5.3 {the floor comes from the end of a record started from presets} -body {
    lassign [meas::pause_source $states tt 10e-6 floor] state key
    list $key [dict get $state cases $key nodes v(vout)]
} -result {end 0.2}

test pause-5.4 {a floor still falling fails} -body {
    meas::pause_source [list [state tt 0 preset stopped 0.5 [dict create \
        end [dict create time 2e-3 nodes [nodes 1.1 1.7]]]]] tt 0 floor
} -returnCodes error -match glob -result {pause_source: * still falls 0.5 mV a microsecond*}

test pause-5.5 {a floor with VOUT above V1 fails} -body {
    meas::pause_source [list [state tt 0 preset stopped 0.0 [dict create \
        end [dict create time 2e-3 nodes [nodes 1.8 1.7]]]]] tt 0 floor
} -returnCodes error -match glob -result {pause_source: * ends with VOUT above V1}

test pause-5.6 {a case that no record gives fails} -body {
    meas::pause_source $states fast_hot 0 short
} -returnCodes error -result {pause_source: no record gives the short pause at fast_hot, iload 0}

#---- presets

test pause-6.1 {a preset that follows VDD is written as an offset from it} -body {
    meas::preset {1.8 1.6} {{1.7 1.52} {1.9 1.69}}
} -match glob -result {{vdd - 0.2000} 0.0*}

test pause-6.2 {the offset error is the worst corner, in either order} -body {
    list [within {0.02 1e-9} [lindex [meas::preset {1.8 1.6} {{1.7 1.52} {1.9 1.69}}] 1]] \
         [within {0.02 1e-9} [lindex [meas::preset {1.8 1.6} {{1.9 1.69} {1.7 1.52}}] 1]]
} -result {1 1}

test pause-6.3 {a preset that holds its level stays a level} -body {
    meas::preset {1.8 5.4} {{1.7 5.4} {1.9 5.39}}
} -match glob -result {5.4000 0.01*}

test pause-6.4 {without other corners every preset is the level} -body {
    meas::preset {1.8 1.6} {}
} -result {1.6000 0.0}

test pause-6.5 {an offset above VDD takes a plus sign} -body {
    lindex [meas::preset {1.8 2.94} {{1.7 2.84} {1.9 3.04}}] 0
} -result {vdd + 1.1400}

#---- includes

test pause-7.1 {the restart include sets each node from the six columns in order} -body {
    set text [meas::restart_include $states]
    regexp -line {^(?:\.ic|\+)\s+v\(xdut\.v1\)\s+= \{paused\((.*)\)\}$} $text -> values
    set values
} -result {2.9400, 3.0700, 2.0000, 2.4000, 1.7000, 1.5000}

test pause-7.2 {the restart include names the record and time of every column} -body {
    set text [meas::restart_include $states]
    regexp -all -line {^\*   (short|long|floor), .* us after EN fell$} $text
} -result 6

test pause-7.3 {a restart include with a missing case fails} -body {
    meas::restart_include [lrange $states 0 1]
} -returnCodes error -match glob -result {pause_source: no record gives the short pause at tt, iload 10e-6}

test pause-7.4 {the start include takes the pause start of the records that pumped} -body {
    set pumped_states [list \
        [state tt 0 regulation running -20 [dict create \
            start [dict create time 0.0 nodes [nodes 5.50 3.10]]]] \
        [state tt 10e-6 regulation stopped -100 [dict create \
            start [dict create time 0.0 nodes [nodes 5.50 3.12]]]] \
        [state tt 10e-6 preset stopped 0.0 [dict create \
            start [dict create time 0.0 nodes [nodes 5.50 3.17]]]]]
    set text [meas::start_include $pumped_states]
    regexp -line {^(?:\.ic|\+)\s+v\(xdut\.v1\)\s+= \{pumped\((.*)\)\}$} $text -> values
    set values
} -result {3.1000, 3.1200}

test pause-7.5 {another corner turns a preset that follows VDD into an offset} -body {
    set text [meas::restart_include [concat $states [list \
        [state slow_cold 0 regulation running -20 [dict create \
            short [dict create time 4.7e-6 nodes [nodes 5.4 2.84]]]] \
        [state slow_cold 10e-6 regulation running -20 [dict create \
            short [dict create time 0.8e-6 nodes [nodes 5.4 2.97]]]] \
        [state slow_cold 0 preset stopped 0.0 [dict create \
            long [dict create time 300e-6 nodes [nodes 3.0 1.9]] \
            end  [dict create time 2e-3   nodes [nodes 1.0 1.6]]]] \
        [state slow_cold 10e-6 preset stopped 0.0 [dict create \
            long [dict create time 25e-6 nodes [nodes 3.0 2.3]] \
            end  [dict create time 2e-3  nodes [nodes 0.1 1.4]]]]]]]
    regexp -line {^(?:\.ic|\+)\s+v\(xdut\.v1\)\s+= \{paused\((.*)\)\}$} $text -> values
    set values
} -result {vdd + 1.1400, vdd + 1.2700, vdd + 0.2000, vdd + 0.6000, vdd - 0.1000, vdd - 0.3000}

test pause-7.6 {the comparator latch takes the logic level of the reference record} -body {
    set corner_states [list]
    foreach state $states {
        foreach name {short long end} {
            if {[dict exists $state cases $name]} {
                dict set state cases $name nodes v(xdut.xcomp.q) 1.79
                dict set state cases $name nodes v(xdut.xcomp.qb) 0.01
            }
        }
        lappend corner_states $state
    }
    set text [meas::restart_include $corner_states]
    list [regexp -line {^\+\s+v\(xdut\.xcomp\.q\)\s+= \{paused\(vdd, vdd, vdd, vdd, vdd, vdd\)\}$} $text] \
         [regexp -line {^\+\s+v\(xdut\.xcomp\.qb\)\s+= \{paused\(0, 0, 0, 0, 0, 0\)\}$} $text] \
         [regexp -line {^\*\s+v\(xdut\.xcomp} $text]
} -result {1 1 0}

cleanupTests
