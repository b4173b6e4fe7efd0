#------------------------------------------------------------------------------
# blocks.tcl  block benches that give the model its parameters
#------------------------------------------------------------------------------
# Every bench here is a deck of benches/, run in the sign-off run folder
# through the corner's header and netlist, so the blocks are those that the
# sign-off simulates at that corner (the comparator and divider extracted).

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $model::root meas meas.tcl]

#---- decks

# Copies benches/NAME.sp into the run folder with the corner's header and
# netlist in place of the deck's own cell files. Cells that the netlist
# defines are dropped, the top cell and the deck's other includes are taken
# from the project, and each override line goes in before the control block.
proc model::deck {name {overrides {}}} {
    variable root
    set source [file join $root benches $name.sp]
    set channel [open $source]
    set lines [split [read $channel] \n]
    close $channel

    set channel [open $::env(SIGNOFF_NETLIST)]
    set defined [lmap {- cell} [regexp -all -inline -line {^\.subckt\s+(\S+)} [read $channel]] {
        string tolower $cell
    }]
    close $channel

    set text [list [lindex $lines 0] \
        ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    set placed 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+\.\./cells/(\S+)\.spice\s*$} $line -> cell]} {
            if {[string tolower $cell] ni $defined} {
                lappend text ".include [file join $root cells $cell.spice]"
            }
            continue
        }
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]} {
            lappend text ".include [file join $root benches $path]"
            continue
        }
        if {!$placed && [regexp -nocase {^\.control} $line]} {
            lappend text {*}$overrides
            set placed 1
        }
        lappend text $line
    }
    if {[llength $overrides] && !$placed} {
        error "deck: benches/$name.sp has no control block for the overrides"
    }

    set path [file join $::env(SIGNOFF_DIR) $name.sp]
    set channel [open $path w]
    puts $channel [join $text \n]
    close $channel
    return $path
}

# Runs a deck in the run folder and returns its log. A non-zero exit, an
# aborted analysis or a missing record stops the bench.
proc model::simulate {name record {overrides {}}} {
    set deck [model::deck $name $overrides]
    set log [file join $::env(SIGNOFF_DIR) $name.log]
    set here [pwd]
    cd $::env(SIGNOFF_DIR)
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here

    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        error "simulate: ngspice stopped on benches/$name.sp ($message), see $log"
    }
    foreach pattern {{simulation\(s\) aborted} {Timestep too small} {^Error}} {
        if {[regexp -line -nocase $pattern $text]} {
            error "simulate: benches/$name.sp failed (\"$pattern\" in $log)"
        }
    }
    if {$record ne "" && ![file isfile [file join $::env(SIGNOFF_DIR) $record]]} {
        error "simulate: benches/$name.sp wrote no $record, see $log"
    }
    return $text
}

# A value that a deck echoes as "name = number".
proc model::echoed {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value]
            || ![string is double -strict $value]} {
        error "echoed: the log has no number for $name"
    }
    return $value
}

proc model::record {name} {
    return [meas::read_record [file join $::env(SIGNOFF_DIR) $name]]
}

#---- pump

# Open-loop pump with its output held at 5.3 V and then 5.7 V (benches/
# pump.sp). The rail's own drain on the output is read with EN low, so
# each toggle's net charge counts the drain over its interval as delivered.
proc model::pump {} {
    model::simulate pump pump.dat
    set record [model::record pump.dat]
    set times  [meas::times $record]
    set vdd    $::env(SIGNOFF_VDD)
    set half   [expr {$vdd / 2}]
    set iout   [meas::column $record iout]

    set clock   [meas::crossings $times [meas::column $record v(clk)] $half]
    set capture [meas::crossings $times [meas::column $record v(xdut.xclkgen.capture)] $half rise]
    set strobe  [meas::crossings $times [meas::column $record v(xdut.strobe)] $half rise]

    #---- rest drain at 5.3 V, EN low
    set drain [expr {-[meas::mean $times $iout 60e-9 100e-9]}]
    if {$drain <= 0.0} {
        error "pump: the held output takes no current at rest ($drain A)"
    }
    set r_rest [expr {5.3 / $drain}]

    #---- charge per toggle and shape at each level
    set shapes {}
    foreach level {5.3 5.7} from {400e-9 1000e-9} to {700e-9 1300e-9} {
        set toggles [lmap time $capture {
            if {$time < $from || $time > $to} continue
            set time
        }]
        if {[llength $toggles] < 8} {
            error "pump: [llength $toggles] toggles at $level V, fewer than 8"
        }
        set interval [expr {([lindex $toggles end] - [lindex $toggles 0]) / ([llength $toggles] - 1)}]
        set rest [expr {$level / $r_rest}]
        dict set charge $level [expr {[meas::charge_per_toggle $times $iout $toggles] + $rest * $interval}]
        set samples [lmap value [meas::toggle_waveform $times $iout $toggles 0.05e-9] {
            expr {$value + $rest}
        }]
        lappend shapes [meas::packet_shape $samples 0.05e-9]
    }
    set line [meas::pump_line 5.3 [dict get $charge 5.3] 5.7 [dict get $charge 5.7]]

    #---- parameters
    set result [dict create \
        VOC          [dict get $line voc] \
        CP           [dict get $line cp] \
        R_REST       $r_rest \
        T_CAPTURE    [meas::mean_delay $clock $capture] \
        T_STROBE     [meas::mean_delay $clock $strobe] \
        ROUT         [expr {$interval / [dict get $line cp]}]]
    foreach {key field} {Q_DIP dip_charge T_DIP_START dip_start T_DIP_END dip_end
                         T_FORWARD forward_start TAU_TRANSFER forward_tau} {
        set sum 0.0
        foreach shape $shapes {
            set sum [expr {$sum + [dict get $shape $field]}]
        }
        dict set result $key [expr {$sum / [llength $shapes]}]
    }
    return $result
}

#---- divider and preamplifier

# Divider ratio, its load on VOUT and the preamplifier's settling behind it
# (benches/preamp.sp). The settling is the time to 63 % of a 2 mV step on
# FB, the preamplifier's single time constant where it matters: 5 to 7 ns
# after a packet, where the decision after it is taken.
proc model::preamp {} {
    set log [model::simulate preamp preamp.dat]
    set record [model::record preamp.dat]
    set times  [meas::times $record]
    return [dict create \
        RATIO   [model::echoed $log ratio] \
        C_RAIL  [expr {1e-12 * [model::echoed $log crail_pf]}] \
        TAU_PRE [meas::step_settling $times [meas::column $record diff] 30.25e-9]]
}

#---- comparator

# Offset and decision delay from the offset bench, as its post script takes
# them.
proc model::comparator {} {
    model::simulate offset offset.dat
    set record [model::record offset.dat]
    set times  [meas::times $record]
    set half   [expr {$::env(SIGNOFF_VDD) / 2}]
    set trips  [meas::trip_points $times [meas::column $record vdiff] [meas::column $record pump] $half]
    set delays [meas::trip_delays $times [meas::column $record strobe] $half $trips]
    return [dict create \
        VOS        [dict get $trips offset] \
        T_DECISION [expr {max([dict get $delays rising], [dict get $delays falling])}]]
}

#---- all blocks

proc model::parameters {} {
    return [dict merge [model::pump] [model::preamp] [model::comparator]]
}

# Prints the parameters as figures, in the units of the datasheet.
proc model::print_parameters {parameters} {
    foreach {key name scale} {
        VOC voc_v 1  CP cp_pf 1e12  ROUT rout_kohm 1e-3  R_REST r_rest_mohm 1e-6
        Q_DIP q_dip_pc 1e12  T_DIP_START t_dip_start_ns 1e9  T_DIP_END t_dip_end_ns 1e9
        T_FORWARD t_forward_ns 1e9  TAU_TRANSFER tau_transfer_ns 1e9
        T_CAPTURE t_capture_ns 1e9  T_STROBE t_strobe_ns 1e9
        RATIO ratio 1  C_RAIL c_rail_pf 1e12  TAU_PRE tau_pre_ns 1e9
        VOS offset_mv 1e3  T_DECISION delay_ns 1e9
    } {
        if {[dict exists $parameters $key]} {
            puts "$name = [expr {$scale * [dict get $parameters $key]}]"
        }
    }
}
