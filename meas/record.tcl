#------------------------------------------------------------------------------
# record.tcl  ngspice wrdata records as named columns
#------------------------------------------------------------------------------

namespace eval meas {}

#---- reading

proc meas::read_record {path} {
    if {![file isfile $path]} {
        error "read_record: no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    set count [llength $lines]

    # header
    set number 0
    while {$number < $count && [string trim [lindex $lines $number]] eq ""} {
        incr number
    }
    if {$number == $count} {
        error "read_record: $path is empty"
    }
    set header [regexp -all -inline {\S+} [lindex $lines $number]]
    incr number
    foreach name $header {
        if {[string is double -strict $name]} {
            error "read_record: $path line $number holds numbers, not column names\
                   (write the record with wr_vecnames set)"
        }
    }
    set names {}
    foreach name $header {
        set key [string tolower $name]
        if {$key in $names} {
            error "read_record: $path names column \"$name\" twice"
        }
        lappend names $key
    }
    set width [llength $names]

    # Tcl takes nan, inf and hex for doubles and none is a valid sample, so a
    # record with any letter other than e is checked field by field.
    set strict [regexp {[^-+.0-9eE \t\r\n]} [join [lrange $lines $number end] \n]]
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # rows
    set rows {}
    set previous {}
    foreach line [lrange $lines $number end] {
        incr number
        if {![string is list $line]} {
            set line [regexp -all -inline {\S+} $line]
        }
        if {[llength $line] == 0} continue

        set position 0
        foreach field $line {
            incr position
            if {![string is double -strict $field]
                    || ($strict && ![regexp $pattern $field])} {
                error "read_record: $path line $number field $position\
                       is not a number: \"$field\""
            }
        }
        if {[llength $line] != $width} {
            error "read_record: $path line $number has [llength $line] fields,\
                   the header has $width"
        }

        # ngspice can step less than the printed precision just after a
        # breakpoint, so two rows may carry the same time. The later one
        # replaces the earlier. A time that goes back is a damaged record.
        set time [lindex $line 0]
        if {$previous ne "" && $time < $previous} {
            error "read_record: $path line $number: time $time goes back\
                   (previous $previous)"
        }
        if {$previous ne "" && $time == $previous} {
            set rows [lreplace $rows end end $line]
            continue
        }
        set previous $time
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "read_record: $path has no data rows"
    }

    # columns
    set columns [dict create]
    set index 0
    foreach name $names {
        dict set columns $name [lmap row $rows {lindex $row $index}]
        incr index
    }
    return [dict create file $path names $names columns $columns]
}

#---- access

# ngspice folds node names to lower case, so names match in any case.
proc meas::column {record name} {
    set key [string tolower $name]
    if {![dict exists $record columns $key]} {
        error "column: no column \"$name\" in [dict get $record file]\
               (columns: [dict get $record names])"
    }
    return [dict get $record columns $key]
}

proc meas::times {record} {
    return [meas::column $record [lindex [dict get $record names] 0]]
}

#---- interpolation

proc meas::value_at {times values time} {
    set first [lindex $times 0]
    set last  [lindex $times end]
    if {$time < $first || $time > $last} {
        error "value_at: time $time lies outside the record ($first to $last)"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Samples in [from, to] with values interpolated at both ends. A window that
# runs past the record is an error, because a simulation that stopped early
# must never pass as a short window.
proc meas::window {times values from to} {
    set first [lindex $times 0]
    set last  [lindex $times end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {$from < $first - $slack || $to > $last + $slack} {
        error "window: $from to $to runs outside the record ($first to $last)"
    }
    set from [expr {max($from, $first)}]
    set to   [expr {min($to, $last)}]

    set start [lsearch -sorted -real -bisect $times $from]
    if {[lindex $times $start] < $from} {
        incr start
    }
    set end [lsearch -sorted -real -bisect $times $to]
    if {$start > $end || $from >= $to} {
        error "window: no sample between $from and $to"
    }

    set window_times  [lrange $times $start $end]
    set window_values [lrange $values $start $end]
    if {[lindex $window_times 0] > $from} {
        set window_times  [linsert $window_times 0 $from]
        set window_values [linsert $window_values 0 [meas::value_at $times $values $from]]
    }
    if {[lindex $window_times end] < $to} {
        lappend window_times $to
        lappend window_values [meas::value_at $times $values $to]
    }
    return [list $window_times $window_values]
}

#---- SPICE numbers

# A parameter as signoff passes it, with an optional SPICE scale suffix
# (10u, 1.5meg, 0).
proc meas::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> mantissa suffix]} {
        error "number: \"$text\" is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}
