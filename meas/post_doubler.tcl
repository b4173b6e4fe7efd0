#------------------------------------------------------------------------------
# post_doubler.tcl  reverse charge, gate drive and timing of stage 2
#------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] meas.tcl]

set record [meas::read_record [file join $env(SIGNOFF_DIR) doubler.dat]]
set times  [meas::times $record]
set vdd    $env(SIGNOFF_VDD)

proc column {name} {
    global record
    return [meas::column $record $name]
}

#---- toggles
# Every edge of PA is a toggle. The first 200 ns let the stage reach its
# steady swing.
set toggles {}
foreach time [meas::crossings $times [column v(pa)] [expr {$vdd / 2}]] {
    if {$time > 200e-9} {
        lappend toggles $time
    }
}
if {[llength $toggles] < 10} {
    error "post_doubler: only [llength $toggles] toggles after 200 ns"
}

#---- reverse charge
# Output side: the transfer PMOS pair into VOUT. Input side: VIN into the
# NMOS pair. Neither port carries the level-up stage.
set output [meas::reverse_charge $times [column iout] $toggles]
set input  [meas::reverse_charge $times [column iin] $toggles]
puts "reverse_p_pct = [dict get $output percent]"
puts "reverse_n_pct = [dict get $input percent]"
puts "reverse_pct = [expr {max([dict get $output percent], [dict get $input percent])}]"
puts "packet_pc = [expr {1e12 * [dict get $output forward]}]"

#---- level-up charge
puts "driver_pc = [expr {1e12 * [meas::charge_per_toggle $times [column idrive] $toggles]}]"

#---- dip ahead of a packet
set dip [meas::largest_dip $times [column v(vout)] [lrange $toggles 0 end-1] 15e-9]
puts "dip_mv = [expr {1e3 * [dict get $dip dip]}]"

#---- gate order
# A transfer PMOS opens as its gate phase falls and its gate rises past
# the middle of VLO to VOUT, and its plate must fall after that. It closes
# as its gate phase rises, after its plate has risen.
set level [expr {[tcl::mathfunc::max {*}[column v(ga2)]] / 2}]
set mid   [expr {(5.5 + 2 * $level) / 2}]

# A phase edge in the last 10 ns of the record has no room for its gate to
# follow, so only earlier phase edges are compared, each with the gate
# edges up to half a phase period (25 ns) after the last of them.
set cut [expr {[lindex $times end] - 10e-9}]
set delay 0.0
set lead  Inf
set lag   Inf
foreach {phase gate plate} {v(ga2) v(xstage.pga) v(cka2) v(gb2) v(xstage.pgb) v(ckb2)} {
    foreach edge {fall rise} gate_edge {rise fall} plate_edge {fall rise} {
        set phase_times [lmap t [meas::crossings $times [column $phase] $level $edge] {
            if {$t >= $cut} continue
            set t
        }]
        if {[llength $phase_times] == 0} {
            error "post_doubler: $phase has no $edge edge before the last 10 ns"
        }
        set last [lindex $phase_times end]
        set gate_times [lmap t [meas::crossings $times [column $gate] $mid $gate_edge] {
            if {$t >= $last + 25e-9} continue
            set t
        }]
        set plate_times [meas::crossings $times [column $plate] $level $plate_edge]
        if {[llength $phase_times] != [llength $gate_times]} {
            error "post_doubler: $phase has [llength $phase_times] $edge edges,\
                   $gate [llength $gate_times]"
        }
        foreach t_phase $phase_times t_gate $gate_times t_plate $plate_times {
            if {$t_phase eq "" || $t_plate eq ""} break
            set delay [expr {max($delay, $t_gate - $t_phase)}]
            if {$edge eq "fall"} {
                set lead [expr {min($lead, $t_plate - $t_gate)}]
            } else {
                set lag [expr {min($lag, $t_gate - $t_plate)}]
            }
        }
    }
}
puts "levelup_delay_ns = [expr {1e9 * $delay}]"
puts "open_lead_ns = [expr {1e9 * $lead}]"
puts "close_lag_ns = [expr {1e9 * $lag}]"

#---- transfer settled before the next strobe
# A transfer ends when the switch current last exceeds 2 % of its peak,
# four time constants. It is timed from the CLK edge that started it.
set edges  [meas::crossings $times [column v(clk)] [expr {$vdd / 2}]]
set settle 0.0
foreach from [lrange $toggles 0 end-1] to [lrange $toggles 1 end] {
    set start [lindex $edges [expr {[lsearch -sorted -real -bisect $edges $from]}]]
    set end   [meas::transfer_end $times [column iout] $from $to 0.02]
    set settle [expr {max($settle, $end - $start)}]
}
puts "settle_ns = [expr {1e9 * $settle}]"

#---- switch junctions
# The junction rows of the probe table, on the stage's own nodes, from the
# first toggle on. The meters are 0 V sources, so the switch and level-up
# supplies read as VOUT.
set interpreter [interp create]
$interpreter eval [list source [file join [file dirname [file normalize [info script]]] stress_probes.tcl]]
set rows [$interpreter eval {set junction_probes}]
interp delete $interpreter
set ports {vin vin vout vout vlo vhi vnh vnh vdrive vout}
set probes {}
foreach row $rows {
    lassign $row cell name anode cathode
    if {$cell ne "doubler"} continue
    lappend probes [list $name {*}[lmap node [list $anode $cathode] {
        expr {[dict exists $ports $node] ? [dict get $ports $node] : "xstage.$node"}
    }]]
}
set first  [lsearch -sorted -real -bisect $times [lindex $toggles 0]]
set steady [dict replace $record columns [dict map {name values} [dict get $record columns] {
    lrange $values $first end
}]]
set worst [meas::forward_maximum $steady $probes]
puts "junction_fwd_max_v = [dict get $worst value]"
puts "note: largest junction forward bias at [dict get $worst name]"
