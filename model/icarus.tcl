#------------------------------------------------------------------------------
# icarus.tcl  compiles and runs the model's record bench
#------------------------------------------------------------------------------

namespace eval model {}

# Runs model/tb/record.sv with the block parameters and the record's own
# settings (VOUT0, T_STOP, ILOAD_DC, T_EN, RECORD_EVERY, and a load profile
# file as the key LOAD) in a folder of the run named NAME. Returns a dict of
# times, vout and toggles, and the figures that the bench printed.
proc model::icarus {parameters name settings {folder ""}} {
    variable root
    if {$folder eq ""} {
        set folder $::env(SIGNOFF_DIR)
    }
    set work [file join $folder model_$name]
    file mkdir $work

    set defines {}
    foreach {key value} [dict merge $parameters [dict remove $settings LOAD]] {
        if {$key eq "ROUT"} continue
        lappend defines -Precord.$key=$value
    }
    set binary [file join $work record.vvp]
    if {[catch {exec iverilog -g2012 -o $binary {*}$defines \
            [file join $root model tobdoublerail.sv] \
            [file join $root model tb record.sv] 2>@1} message]} {
        error "icarus: the model did not compile: $message"
    }

    set record [file join $work record.csv]
    set arguments [list +record=$record]
    if {[dict exists $settings LOAD]} {
        lappend arguments +load=[dict get $settings LOAD]
    }
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} output]} {
        error "icarus: the model run $name failed: $output"
    }
    set log [file join $work record.log]
    set channel [open $log w]
    puts $channel $output
    close $channel

    set figures {}
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return [dict merge $figures [model::read_csv $record]]
}

# Columns time, vout and phase of the record, and the times at which the
# phase changed.
proc model::read_csv {path} {
    if {![file isfile $path]} {
        error "read_csv: the model wrote no record $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [split [lindex $lines 0] ,]
    foreach column {time vout phase} {
        set index($column) [lsearch -exact $header $column]
        if {$index($column) < 0} {
            error "read_csv: $path has no column $column"
        }
    }
    set times {}
    set vout {}
    set toggles {}
    set previous ""
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "read_csv: $path line $number has [llength $fields] fields, not [llength $header]"
        }
        set time  [lindex $fields $index(time)]
        set value [lindex $fields $index(vout)]
        set phase [lindex $fields $index(phase)]
        if {![string is double -strict $time] || ![string is double -strict $value]
                || $phase ni {0 1}} {
            error "read_csv: $path line $number is not a record line: $line"
        }
        if {$previous ne "" && $phase != $previous} {
            lappend toggles $time
        }
        set previous $phase
        lappend times $time
        lappend vout $value
    }
    if {[llength $times] < 2} {
        error "read_csv: $path holds fewer than two record lines"
    }
    return [dict create times $times vout $vout toggles $toggles]
}
