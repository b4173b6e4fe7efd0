#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# datasheet.tcl  datasheet plots from the bench records
#------------------------------------------------------------------------------
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root meas meas.tcl]
source [file join $root model icarus.tcl]

set records [file join $root build datasheet]
set work    [file join $records plots]
set output  [file join $root doc plots]
set largest 200000

set corners {tt slow_cold fast_hot}
set colours {tt #1f4e9c slow_cold #2a8a3e fast_hot #c0392b}

# The specification's output band, 5.5 V within 3 %
set band {5.335 5.665}

#==============================================================================
# Records
#==============================================================================

# Every run folder of one bench in one record set, each as a dict of its
# folder, corner, supply, temperature and load. The corner comes from the
# folder's name, the rest from the run's own deck.
proc runs {set bench} {
    set pattern [file join $::records $set spec $bench *]
    set result {}
    foreach folder [lsort [glob -nocomplain -types d $pattern]] {
        set deck [file join $folder run.sp]
        if {![file isfile $deck]} {
            error "runs: $folder has no run.sp"
        }
        set channel [open $deck r]
        set text [read $channel]
        close $channel

        set run [dict create folder $folder corner "" iload 0]
        foreach corner $::corners {
            if {[string match ${corner}_* [file tail $folder]] || [file tail $folder] eq $corner} {
                dict set run corner $corner
            }
        }
        if {![regexp -line {^\.param vdd=(\S+)$} $text -> vdd]
                || ![regexp -line {^\.temp (\S+)$} $text -> temp]} {
            error "runs: $deck sets no vdd or temperature"
        }
        dict set run vdd  [meas::number $vdd]
        dict set run temp [meas::number $temp]
        if {[regexp -line {^\.param iload=(\S+)$} $text -> iload]} {
            dict set run iload [meas::number $iload]
        }
        lappend result $run
    }
    if {[llength $result] == 0} {
        error "runs: no run of $bench under [file join $::records $set]"
    }
    return $result
}

# The one run that matches every key given.
proc run {set bench args} {
    set found {}
    foreach run [runs $set $bench] {
        set match 1
        dict for {key value} $args {
            if {![same [dict get $run $key] $value]} {
                set match 0
            }
        }
        if {$match} {
            lappend found $run
        }
    }
    if {[llength $found] != 1} {
        error "run: [llength $found] runs of $bench in $set match $args"
    }
    return [lindex $found 0]
}

# Numbers match within a part in a million, so 10u equals 10e-6.
proc same {first second} {
    if {[string is double -strict $first] && [string is double -strict $second]} {
        return [expr {abs($first - $second) <= 1e-6 * max(abs($first), abs($second))}]
    }
    return [expr {$first eq $second}]
}

# Figures that the bench's post script printed as "name = number".
proc figure {run name} {
    return [printed [file join [dict get $run folder] post.log] $name]
}

# A figure printed as "name = number" in a log.
proc printed {path name} {
    if {![file isfile $path]} {
        error "printed: no $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]
            || ![string is double -strict $value]} {
        error "printed: $path prints no $name"
    }
    return $value
}

proc record {run file} {
    return [meas::read_record [file join [dict get $run folder] $file]]
}

# A row figure from the set's values.csv, by row and where.
proc row_value {set row where} {
    set path [file join $::records $set spec values.csv]
    if {![file isfile $path]} {
        error "row_value: no $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[regexp {^([^,]+),"?([^"]*)"?,([^,]+),} $line -> name place value]
                && $name eq $row && $place eq $where} {
            return $value
        }
    }
    error "row_value: $path has no row $row at $where"
}

#==============================================================================
# Drawing
#==============================================================================

# Columns of equal length, one row a line, for gnuplot.
proc write_data {name args} {
    set path [file join $::work $name.dat]
    set length [llength [lindex $args 0]]
    foreach column $args {
        if {[llength $column] != $length} {
            error "write_data: columns of $name differ in length"
        }
    }
    set channel [open $path w]
    for {set index 0} {$index < $length} {incr index} {
        puts $channel [join [lmap column $args {lindex $column $index}] " "]
    }
    close $channel
    return $path
}

# One column of a record between two times, the time in microseconds.
proc trace {record name from to} {
    lassign [meas::window [meas::times $record] [meas::column $record $name] $from $to] times values
    return [list [lmap t $times {expr {1e6 * $t}}] $values]
}

# Dashed lines across the plot at the edges of the output band. The output
# axes widen past their usual span rather than clip a sample.
proc band_lines {} {
    return [lmap level $::band {
        format "set arrow from graph 0, first %s to graph 1, first %s nohead dt 2 lc rgb '#777777'" $level $level
    }]
}

proc draw {name width height body} {
    set png    [file join $::output $name.png]
    set script [file join $::work $name.gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size $width,$height font \"DejaVu Sans,10\" noenhanced"
    puts $channel "set output '$png'"
    puts $channel "set grid lc rgb '#dddddd'"
    puts $channel $body
    puts $channel "unset output"
    close $channel

    file delete $png
    exec gnuplot $script
    if {![file isfile $png]} {
        error "draw: gnuplot wrote no $png"
    }
    if {[file size $png] > $::largest} {
        error "draw: $png is [file size $png] bytes, over $::largest"
    }
    puts "drew [file join doc plots $name.png] ([file size $png] bytes)"
}

#==============================================================================
# Plots
#==============================================================================

#---- start-up at three corners
proc plot_startup {} {
    set lines {}
    foreach corner $::corners {
        set run    [run startup startup corner $corner iload 10e-6]
        set record [record $run startup.dat]
        set times  [meas::times $record]
        set data   [write_data startup_$corner {*}[trace $record v(vout) [lindex $times 0] [lindex $times end]]]
        set settle [format %.2f [figure $run settle_us]]
        lappend lines "'$data' using 1:2 with lines lw 1.5 lc rgb '[dict get $::colours $corner]'\
                       title '$corner, settled $settle us after EN'"
    }
    draw startup 720 420 [join [list \
        "set xlabel 'Time (us)'" \
        "set ylabel 'VOUT (V)'" \
        "set autoscale yfix" \
        "set yrange \[*<0:6<*\]" \
        "set key right center" \
        {*}[band_lines] \
        "plot [join $lines {, }]"] \n]
}

#---- load step at tt
proc plot_loadstep {} {
    set run    [run loadstep loadstep corner tt]
    set record [record $run loadstep.dat]
    set end    [lindex [meas::times $record] end]
    set data   [write_data loadstep {*}[trace $record v(vout) 1e-6 $end]]
    set low    [format %.3f [figure $run vout_min_v]]
    set high   [format %.3f [figure $run vout_max_v]]
    draw loadstep 720 360 [join [list \
        "set xlabel 'Time (us)'" \
        "set ylabel 'VOUT (V)'" \
        "set autoscale yfix" \
        "set yrange \[*<5.30:5.70<*\]" \
        "set key right top" \
        {*}[band_lines] \
        "plot '$data' using 1:2 with lines lw 1.2 lc rgb '[dict get $::colours tt]'\
              title 'tt, lowest $low V, highest $high V'"] \n]
}

#---- ripple in regulation at tt
proc plot_ripple {} {
    set run    [run regulation regulation corner tt iload 10e-6]
    set record [record $run regulation.dat]
    set from   2.0e-6
    set to     2.4e-6
    set output [write_data ripple_vout  {*}[trace $record v(vout) $from $to]]
    set phase  [write_data ripple_phase {*}[trace $record v(xdut.pa) $from $to]]
    set pump   [write_data ripple_pump  {*}[trace $record v(xdut.pump) $from $to]]
    set mean   [format %.3f [figure $run vout_v]]
    set ripple [format %.1f [figure $run ripple_mv]]
    draw ripple 720 480 [join [list \
        "set multiplot" \
        "set lmargin 10" \
        "set rmargin 14" \
        "set key outside right top" \
        "set size 1,0.62" \
        "set origin 0,0.38" \
        "set bmargin 0.5" \
        "set format x ''" \
        "set ylabel 'VOUT (V)'" \
        "set title 'tt, 10 uA, mean $mean V and ripple $ripple mV from 1 to 3 us'" \
        "plot '$output' using 1:2 with lines lw 1.2 lc rgb '[dict get $::colours tt]' title 'VOUT',\
              $mean with lines dt 2 lc rgb '#777777' title 'mean'" \
        "unset title" \
        "set size 1,0.38" \
        "set origin 0,0" \
        "set tmargin 0.5" \
        "set bmargin 3.5" \
        "set format x '%g'" \
        "set xlabel 'Time (us)'" \
        "set ylabel 'Logic (V)'" \
        "set yrange \[-0.2:2.2\]" \
        "plot '$phase' using 1:2 with lines lc rgb '#444444' title 'PA',\
              '$pump' using 1:2 with lines dt 3 lc rgb '#c0392b' title 'PUMP'" \
        "unset multiplot"] \n]
}

#---- output against supply and temperature at tt
proc plot_supply {} {
    set points {}
    foreach {set key value} {supply vdd 1.7 regulation vdd 1.8 supply vdd 1.9
                             temperature temp -20 regulation temp 27 temperature temp 85} {
        set run    [run $set regulation corner tt iload 10e-6 $key $value]
        set record [record $run regulation.dat]
        set times  [meas::times $record]
        lassign [meas::window $times [meas::column $record v(vout)] 1e-6 [lindex $times end]] -> window
        set sorted [lsort -real $window]
        dict lappend points $key [list $value [figure $run vout_v] [lindex $sorted 0] [lindex $sorted end]]
    }
    foreach key {vdd temp} {
        set rows [dict get $points $key]
        set data($key) [write_data supply_$key {*}[lmap index {0 1 2 3} {
            lmap row $rows {lindex $row $index}
        }]]
    }
    set style "with yerrorbars pt 7 ps 0.8 lc rgb '[dict get $::colours tt]' title 'mean, lowest and highest'"
    draw supply 720 360 [join [list \
        "set multiplot layout 1,2" \
        "set ylabel 'VOUT (V)'" \
        "set autoscale yfix" \
        "set yrange \[*<5.30:5.70<*\]" \
        "set key at graph 0.5, graph 0.25 center" \
        {*}[band_lines] \
        "set xlabel 'VDD (V), 27 C'" \
        "set xrange \[1.65:1.95\]" \
        "set xtics 1.7,0.1,1.9" \
        "plot '$data(vdd)' using 1:2:3:4 $style, '' using 1:2 with lines lc rgb '#999999' notitle" \
        "set xlabel 'Temperature (C), 1.8 V'" \
        "set xrange \[-35:100\]" \
        "set xtics (-20, 27, 85)" \
        "unset ylabel" \
        "plot '$data(temp)' using 1:2:3:4 $style, '' using 1:2 with lines lc rgb '#999999' notitle" \
        "unset multiplot"] \n]
}

#---- comparator offset, 30 samples at each corner
proc plot_offset {} {
    set width   1.0
    set span    8
    set highest 12
    foreach corner $::corners {
        set offsets {}
        foreach run [runs offset offset] {
            if {[dict get $run corner] eq $corner} {
                lappend offsets [figure $run offset_mv]
            }
        }
        if {[llength $offsets] != 30} {
            error "plot_offset: [llength $offsets] samples at $corner, not 30"
        }

        # The axes grow to hold every sample, so none falls outside the plot.
        set bins($corner) [dict create]
        foreach offset $offsets {
            set span [expr {max($span, ceil(abs($offset)) + 1)}]
            dict incr bins($corner) [expr {$width * (floor($offset / $width) + 0.5)}]
        }
        dict for {centre count} $bins($corner) {
            set highest [expr {max($highest, $count)}]
        }
    }

    set body [list "set multiplot layout 3,1" "set xrange \[-$span:$span\]" "set yrange \[0:$highest\]" \
                  "set ytics 0,4" "set style fill solid 0.6 noborder" "set boxwidth [expr {0.9 * $width}]" \
                  "set key left top" "set ylabel 'Samples'"]
    foreach corner $::corners {
        set centres [lsort -real [dict keys $bins($corner)]]
        set data  [write_data offset_$corner $centres [lmap centre $centres {dict get $bins($corner) $centre}]]
        set sigma [format %.2f [row_value offset offset_sigma "$corner, sigma of 30 samples"]]
        if {$corner eq [lindex $::corners end]} {
            lappend body "set xlabel 'Input-referred offset (mV)'"
        }
        lappend body "plot '$data' using 1:2 with boxes lc rgb '[dict get $::colours $corner]'\
                      title '$corner, sigma $sigma mV'"
    }
    lappend body "unset multiplot"
    draw offset 720 480 [join $body \n]
}

#---- model against the transistors at tt and slow_cold
proc plot_model {} {
    set body [list "set multiplot layout 2,1" "set ylabel 'VOUT (V)'" "set key outside right top"]
    foreach corner {tt slow_cold} {
        set folder [file join $::records model spec model $corner]
        set transistor [meas::read_record [file join $folder regulation.dat]]
        set model [model::read_csv [file join $folder model_agreement record.csv]]
        set spice [write_data model_spice_$corner {*}[trace $transistor v(vout) 2e-6 3e-6]]
        lassign [meas::window [dict get $model times] [dict get $model vout] 2e-6 3e-6] times values
        set real [write_data model_real_$corner [lmap t $times {expr {1e6 * $t}}] $values]
        foreach name {transistor_ripple_mv model_ripple_mv} {
            set $name [format %.1f [printed [file join $folder command.log] $name]]
        }
        if {$corner eq "slow_cold"} {
            lappend body "set xlabel 'Time (us)'"
        }
        lappend body "set title '$corner, 10 uA, ripple from 1 to 5 us: $transistor_ripple_mv mV transistors, $model_ripple_mv mV model'" \
            "plot '$spice' using 1:2 with lines lw 1.2 lc rgb '[dict get $::colours $corner]' title 'transistors',\
                  '$real' using 1:2 with lines lw 1.2 dt 2 lc rgb '#333333' title 'model'"
    }
    lappend body "unset multiplot"
    draw model 760 520 [join $body \n]
}

#---- long records of the model at three corners
# Each record is drawn as its lowest and highest output in every
# microsecond, which shows the band that the ripple fills.
proc plot_records {} {
    set folder [file join $::root build model records]
    foreach name {loadstep burst} span {{0 1100} {200 300}} {
        lassign $span from to
        set body [list "set multiplot layout 3,1" "set lmargin 10" "set rmargin 16" "set ylabel 'VOUT (V)'" "set key outside right top" \
                      "set xrange \[$from:$to\]" "set autoscale yfix" "set yrange \[*<5.47:5.53<*\]"]
        foreach corner $::corners {
            set run [model::read_csv [file join $folder $corner model_$name record.csv]]
            set bins [dict create]
            foreach time [dict get $run times] value [dict get $run vout] {
                set bin [expr {int($time * 1e6)}]
                if {$bin < $from || $bin >= $to || $bin < 100} continue
                if {[dict exists $bins $bin]} {
                    lassign [dict get $bins $bin] low high
                    dict set bins $bin [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
                } else {
                    dict set bins $bin [list $value $value]
                }
            }
            set centres [lsort -integer [dict keys $bins]]
            set data [write_data records_${name}_$corner [lmap bin $centres {expr {$bin + 0.5}}] \
                [lmap bin $centres {lindex [dict get $bins $bin] 0}] [lmap bin $centres {lindex [dict get $bins $bin] 1}]]
            if {$corner eq [lindex $::corners end]} {
                lappend body "set xlabel 'Time (us)'"
            }
            lappend body "plot '$data' using 1:2:3 with filledcurves lc rgb '[dict get $::colours $corner]' title '$corner'"
        }
        lappend body "unset multiplot"
        draw model_$name 720 520 [join $body \n]
    }
}

#==============================================================================
# Main
#==============================================================================

set plots {startup loadstep ripple supply offset model records}
if {[llength $argv] > 0} {
    set plots $argv
}
file mkdir $work
foreach plot $plots {
    if {[info procs plot_$plot] eq ""} {
        error "datasheet: no plot named $plot (plots: [join [info procs plot_*] {, }])"
    }
    plot_$plot
}
