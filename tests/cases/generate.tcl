#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# generate.tcl  writes every .dat record in this folder
#------------------------------------------------------------------------------

# An optional argument names another folder, so a test can compare a fresh
# run with the committed records.
set here [expr {$argc ? [file normalize [lindex $argv 0]] : [file dirname [file normalize [info script]]]}]

#---- helpers

# Fixed-seed linear congruential generator, so every run writes the same steps.
set seed 12345
proc random {} {
    global seed
    set seed [expr {(1664525 * $seed + 1013904223) % 4294967296}]
    return [expr {$seed / 4294967296.0}]
}

proc uniform {low high} {
    return [expr {$low + ($high - $low) * [random]}]
}

# Same layout as ngspice wrdata with wr_singlescale and wr_vecnames.
proc write_record {name names rows} {
    global here
    set channel [open [file join $here $name] w]
    puts $channel [join [lmap column $names {format " %-17s" $column}] ""]
    foreach row $rows {
        puts $channel [join [lmap value $row {format "% .10e " $value}] ""]
    }
    close $channel
}

proc write_text {name text} {
    global here
    set channel [open [file join $here $name] w]
    puts -nonewline $channel $text
    close $channel
}

# Value of a piecewise-linear waveform {t0 v0 t1 v1 ...} at time t.
proc pwl {points time} {
    set times [lmap {t v} $points {set t}]
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {
        return [lindex $points 1]
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $points end]
    }
    lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] t0 v0 t1 v1
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Every breakpoint, with uneven fill steps between neighbours that are further
# apart than the largest step. Spans listed in solid get no fill.
proc timeline {breakpoints low high {solid {}}} {
    set breakpoints [lsort -real -unique $breakpoints]
    set times {}
    foreach t0 [lrange $breakpoints 0 end-1] t1 [lrange $breakpoints 1 end] {
        lappend times $t0
        set fill 1
        foreach {from to} $solid {
            if {$t0 >= $from && $t1 <= $to} {
                set fill 0
            }
        }
        if {!$fill} continue
        set t [expr {$t0 + [uniform $low $high]}]
        while {$t < $t1 - $low} {
            lappend times $t
            set t [expr {$t + [uniform $low $high]}]
        }
    }
    lappend times [lindex $breakpoints end]
    return $times
}

#---- ripple and mean

# 5.5 V with a 40 mV sine of 250 ns on it, and a 3.2 V node with a 100 mV
# cosine. Steps are five times finer while the sine is positive, so a plain
# sample average reads about 17 mV high.
set period 250e-9
set rows {}
set t 0.0
while {$t < 4e-6} {
    set phase [expr {2 * acos(-1) * $t / $period}]
    lappend rows [list $t [expr {5.5 + 0.04 * sin($phase)}] [expr {3.2 + 0.1 * cos($phase)}]]
    set step [expr {sin($phase) > 0 ? $period / 200 : $period / 40}]
    set t [expr {$t + $step * [uniform 0.7 1.3]}]
}
lappend rows [list 4e-6 5.5 3.3]
write_record ripple.dat {time v(vout) v(xstage1.fa)} $rows

#---- settling

# EN at 0.5 us, then final (1 - exp(-t/1 us)) with a 40 mV, 250 ns sine.
proc startup {name final} {
    global period
    set rows {}
    foreach t [timeline {0 0.5e-6 10e-6} 2e-9 8e-9] {
        if {$t <= 0.5e-6} {
            set value 0.0
        } else {
            set x [expr {$t - 0.5e-6}]
            set value [expr {$final * (1 - exp(-$x / 1e-6)) + 0.04 * sin(2 * acos(-1) * $x / $period)}]
        }
        lappend rows [list $t $value]
    }
    write_record $name {time v(vout)} $rows
}

startup settle.dat 5.5

#---- comparator ramps

# A clocked comparator with a 25 ns strobe, PUMP = 1 while vdiff < offset,
# and the output crossing half supply 4 ns after the strobe does. The input
# ramps 40 mV in 1 us each way, and every offset sits half a strobe period
# from a strobe on both ramps, so the trip points are offset +- 0.67 mV
# exactly (16.75 ns of lag at 40 mV/us).
proc comparator {name offset ramp} {
    set strobe_period 25e-9
    set strobes 80
    set end [expr {$strobes * $strobe_period}]

    set strobe_points {}
    set pump_points [list 0.0 0.0]
    set pump 0
    set breakpoints [list 0.0 1e-6 $end]
    for {set k 0} {$k < $strobes} {incr k} {
        set t [expr {$k * $strobe_period}]
        lappend strobe_points $t 0.0 [expr {$t + 0.5e-9}] 1.8 \
                              [expr {$t + 10e-9}] 1.8 [expr {$t + 10.5e-9}] 0.0
        set decision [expr {[pwl $ramp $t] < $offset}]
        if {$decision != $pump} {
            set edge [expr {$t + 4e-9}]
            lappend pump_points $edge [expr {1.8 * $pump}] \
                                [expr {$edge + 0.5e-9}] [expr {1.8 * $decision}]
            lappend breakpoints $edge [expr {$edge + 0.5e-9}]
            set pump $decision
        }
    }
    lappend pump_points $end [expr {1.8 * $pump}]
    lappend strobe_points $end 0.0
    foreach {t v} $strobe_points {
        lappend breakpoints $t
    }

    set rows {}
    foreach t [timeline $breakpoints 1e-9 4e-9] {
        lappend rows [list $t [pwl $strobe_points $t] [pwl $pump_points $t] [pwl $ramp $t]]
    }
    write_record $name {time v(strobe) v(pump) vdiff} $rows
}

set up_first   {0.0 -0.02 1e-6 0.02 2e-6 -0.02}
set down_first {0.0 0.02 1e-6 -0.02 2e-6 0.02}
comparator comparator_positive.dat    3.5e-3 $up_first
comparator comparator_negative.dat   -1.5e-3 $up_first
comparator comparator_down_first.dat  3.5e-3 $down_first

#---- stress

# The gate difference (gna - fa) peaks at +4.0 V and -5.0 V, and v1 at
# +4.5 V. The early record is the late one mirrored in time.
proc stress {name mirror} {
    set gate [list 0 0  1.5e-9 0  2e-9 4.0  2.5e-9 0  5.5e-9 0  6e-9 -5.0  6.5e-9 0  10e-9 0]
    set rail [list 0 0  7.5e-9 0  8e-9 4.5  8.5e-9 0  10e-9 0]
    set breakpoints [lmap {t v} [concat $gate $rail] {
        expr {$mirror ? 10e-9 - $t : $t}
    }]
    set rows {}
    foreach t [timeline $breakpoints 0.05e-9 0.3e-9] {
        set source [expr {$mirror ? 10e-9 - $t : $t}]
        lappend rows [list $t 1.0 [expr {1.0 + [pwl $gate $source]}] [pwl $rail $source]]
    }
    write_record $name {time v(xstage1.fa) v(xstage1.gna) v(v1)} $rows
}

stress stress_late.dat  0
stress stress_early.dat 1

#---- reverse charge

# Toggles at 0, 50, 100 and 150 ns. Each interval carries a 1 pC forward
# triangle and a reverse triangle of 2 % or 4 %, or a pulse that swings from
# +0.2 mA to -0.05 mA within one step (0.9 pC forward, 0.075 pC reverse,
# 8.333 %). The pulses get no fill steps, so a step across zero is never
# split by the timeline.
# Shapes as {ns amps ...} from the start of the interval.
proc pulse {kind start} {
    switch $kind {
        low   {set shape {10 0  15 2e-4  20 0      30 0  31 -2e-5  32 0}}
        high  {set shape {10 0  15 2e-4  20 0      30 0  31 -4e-5  32 0}}
        swing {set shape {10 0  15 2e-4  20 -5e-5  22 0}}
    }
    return [concat {*}[lmap {t current} $shape {list [expr {$start + $t * 1e-9}] $current}]]
}

proc charge {name kinds} {
    set points [list 0.0 0.0]
    set solid {}
    set start 0.0
    foreach kind $kinds {
        set shape [pulse $kind $start]
        lappend points {*}$shape
        lappend solid [expr {$start + 10e-9}] [expr {$start + 32e-9}]
        set start [expr {$start + 50e-9}]
    }
    lappend points 160e-9 0.0
    set breakpoints [concat [lmap {t v} $points {set t}] {50e-9 100e-9 150e-9}]
    set rows {}
    foreach t [timeline $breakpoints 1e-9 3e-9 $solid] {
        lappend rows [list $t [pwl $points $t]]
    }
    write_record $name {time i(vswitch)} $rows
}

charge reverse_late.dat  {low high swing}
charge reverse_early.dat {swing high low}

#---- dips

# 5.5 V with dips of 20, 35 and 10 mV that start exactly at 100, 200 and
# 300 ns, reach their floor 3 ns later and recover by 12 ns.
set points {0.0 5.5}
foreach {event depth} {100e-9 0.020 200e-9 0.035 300e-9 0.010} {
    lappend points $event 5.5 [expr {$event + 3e-9}] [expr {5.5 - $depth}] [expr {$event + 12e-9}] 5.5
}
lappend points 400e-9 5.5
set rows {}
foreach t [timeline [lmap {t v} $points {set t}] 1e-9 5e-9] {
    lappend rows [list $t [pwl $points $t]]
}
write_record dips.dat {time v(vout)} $rows

#---- RC step from ngspice

# A 10 kOhm, 10 pF step written by ngspice itself, which keeps the reader
# honest about the real layout. A 1 ns ramp from 10 ns settles to 2 % in
# 100 ns * ln(50 * 100 * (exp(0.01) - 1)) = 391.70 ns.
set channel [file tempfile deck rc_step.sp]
puts $channel "rc step into 10 pF
vsrc  src  0    pulse(0 1.8 10n 1n 1n 1u 2u)
rsrc  src  out  10k
cout  out  0    10p
.control
set num_threads=1
tran 2n 1u
set wr_singlescale
set wr_vecnames
wrdata [file join $here rc_step.dat] v(out) v(src)
.endc
.end"
close $channel
try {
    exec ngspice -b $deck >@ stdout 2>@ stderr
} finally {
    file delete $deck
}

#---- garbled records

set good [list \
    " time              v(a)              v(b)             " \
    " 0.0000000000e+00  0.0000000000e+00  1.8000000000e+00 " \
    " 1.0000000000e-10  1.0000000000e-01  1.7000000000e+00 " \
    " 2.0000000000e-10  2.0000000000e-01  1.6000000000e+00 " \
    " 3.0000000000e-10  3.0000000000e-01  1.5000000000e+00 " \
    " 4.0000000000e-10  4.0000000000e-01  1.4000000000e+00 "]

proc garble {name lines line text} {
    write_text $name [join [lreplace $lines $line-1 $line-1 $text] \n]\n
}

garble garbled_number.dat $good 4 " 2.0000000000e-10  2.0000000000e-01  1.6O00000000e+00 "
garble garbled_nan.dat    $good 3 " 1.0000000000e-10  nan               1.7000000000e+00 "
garble garbled_short.dat  $good 5 " 3.0000000000e-10  3.0000000000e-01 "
garble garbled_long.dat   $good 5 " 3.0000000000e-10  3.0000000000e-01  1.5000000000e+00  1.0000000000e+00 "
garble garbled_time.dat   $good 6 " 2.5000000000e-10  4.0000000000e-01  1.4000000000e+00 "
garble repeated_time.dat  $good 6 " 3.0000000000e-10  4.0000000000e-01  1.4000000000e+00 "
write_text no_header.dat  [join [lrange $good 1 end] \n]\n
write_text header_only.dat [lindex $good 0]\n
write_text empty.dat {}

#---- node-pair extremes

# As ngspice writes them through benches/stress_probes.inc. The pair
# y.g y.s has the larger |.| through its minimum, 4.2 V.
set header "node_a node_b maximum minimum"
write_text extremes.dat [join [list $header \
    "x.g x.s 3.0 -1.0" \
    "x.d x.s 7.5 0.2" \
    "y.g y.s 1.0 -4.2" \
    "y.a y.k 0.35 -2.0" \
    "x.a x.k 0.55 -3.0"] \n]\n
write_text extremes_header.dat [join [list "pair maximum minimum" "x.g x.s 3.0 -1.0"] \n]\n
write_text extremes_cut.dat    [join [list $header "x.g x.s 3.0 -1.0" "x.d x.s 7.5"] \n]\n
write_text extremes_number.dat [join [list $header "x.g x.s 3.0 -1.0" "x.d x.s 7.5 nan"] \n]\n
write_text extremes_order.dat  [join [list $header "x.g x.s -1.0 3.0"] \n]\n
write_text extremes_empty.dat  $header\n

#---- switch drive

# A gate phase high from 10 to 35 ns of every 50 ns and a drive of 3.0 V
# while it is on. A 2.5 V dip 1 ns after each rising edge lies inside a 3 ns
# guard, a 2.8 V dip at 120 ns counts, and 0 V outside the windows never
# counts: the least drive is 2.8 V.
set phase {0.0 0.0}
set drive {0.0 0.0}
foreach start {0e-9 50e-9 100e-9 150e-9} {
    lappend phase [expr {$start + 10e-9}] 0.0 [expr {$start + 10.5e-9}] 1.8 \
                  [expr {$start + 35e-9}] 1.8 [expr {$start + 35.5e-9}] 0.0
    lappend drive [expr {$start + 10e-9}] 0.0 [expr {$start + 10.5e-9}] 3.0 \
                  [expr {$start + 11e-9}] 2.5 [expr {$start + 11.5e-9}] 3.0
    if {$start == 100e-9} {
        lappend drive 119e-9 3.0 120e-9 2.8 121e-9 3.0
    }
    lappend drive [expr {$start + 35e-9}] 3.0 [expr {$start + 35.5e-9}] 0.0
}
lappend phase 200e-9 0.0
lappend drive 200e-9 0.0
set breakpoints [lsort -real -unique [concat [lmap {t v} $phase {set t}] [lmap {t v} $drive {set t}]]]
set rows {}
foreach t [timeline $breakpoints 0.2e-9 1e-9] {
    lappend rows [list $t [pwl $phase $t] [pwl $drive $t]]
}
write_record drive.dat {time v(ga) vgs} $rows

#---- output steps

# Packets of 20, 35 and 10 mV land 5 ns after toggles at 100, 200 and
# 300 ns on a 5.5 V rail that droops 1 mV every 10 ns.
set points {}
set level 5.5
set previous 0.0
foreach t {0 100e-9 105e-9 200e-9 205e-9 300e-9 305e-9 400e-9} step {0 0 0.020 0 0.035 0 0.010 0} {
    set level [expr {$level - 0.1e6 * ($t - $previous) + $step}]
    lappend points $t $level
    set previous $t
}
set rows {}
foreach t [timeline [lmap {t v} $points {set t}] 1e-9 4e-9] {
    lappend rows [list $t [pwl $points $t]]
}
write_record steps.dat {time v(vout)} $rows

#---- stalled start-up

# The settling record's start-up balancing at 4.5 V, where a weak pump meets
# its load. Written last, so the records above keep their random steps.
startup stalled.dat 4.5

#---- pump requests

# PA toggles at 20, 100, 160 and 240 ns, each 5 ns after a capture edge.
# PUMP is high from 5 to 60 ns and from 140 to 237 ns, so the toggle at
# 100 ns has no request, and the one at 240 ns was asked for at its capture
# edge although PUMP has fallen by the toggle.
set phase   {0 0 19.9e-9 0 20.1e-9 1.8 99.9e-9 1.8 100.1e-9 0 159.9e-9 0 160.1e-9 1.8
    239.9e-9 1.8 240.1e-9 0 260e-9 0}
set request {0 0 4.9e-9 0 5.1e-9 1.8 59.9e-9 1.8 60.1e-9 0 139.9e-9 0 140.1e-9 1.8
    236.9e-9 1.8 237.1e-9 0 260e-9 0}
set capture {0 0}
foreach edge {15e-9 95e-9 155e-9 235e-9} {
    lappend capture [expr {$edge - 0.1e-9}] 0 [expr {$edge + 0.1e-9}] 1.8 \
        [expr {$edge + 2e-9}] 1.8 [expr {$edge + 2.2e-9}] 0
}
lappend capture 260e-9 0
set breakpoints [lsort -real -unique [concat [lmap {t v} $phase {set t}] \
    [lmap {t v} $request {set t}] [lmap {t v} $capture {set t}]]]
set rows {}
foreach t [timeline $breakpoints 0.5e-9 2e-9] {
    lappend rows [list $t [pwl $phase $t] [pwl $request $t] [pwl $capture $t]]
}
write_record requests.dat {time v(xdut.pa) v(xdut.pump) v(xdut.xclkgen.capture)} $rows

#---- pump packets

# Toggles every 25 ns from 0 to 100 ns. Each interval draws a dip of 0.4 pC
# evenly from 2 to 8 ns and then delivers 1.2 pC as a decaying exponential
# of 1.5 ns from 10 ns, all on steps of 20 to 80 ps.
proc packet_current {time} {
    set local [expr {fmod($time, 25e-9)}]
    if {$local >= 2e-9 && $local < 8e-9} {
        return [expr {-0.4e-12 / 6e-9}]
    }
    if {$local >= 10e-9} {
        return [expr {1.2e-12 / 1.5e-9 * exp(-($local - 10e-9) / 1.5e-9)}]
    }
    return 0.0
}
set times {}
foreach interval {0 1 2 3 4} {
    set start [expr {$interval * 25e-9}]
    foreach edge {2e-9 8e-9 10e-9} {
        lappend times [expr {$start + $edge - 1e-13}] [expr {$start + $edge}]
    }
}
set t 0.0
while {$t < 125e-9} {
    lappend times $t
    set t [expr {$t + [uniform 20e-12 80e-12]}]
}
lappend times 125e-9
set rows [lmap t [lsort -real -unique $times] {list $t [packet_current $t]}]
write_record packets.dat {time iout} $rows

#---- preamplifier step

# A first-order fall of 4 ns from +11.4 mV to -11.4 mV at 30 ns.
set times {}
set t 0.0
while {$t < 80e-9} {
    lappend times $t
    set t [expr {$t + [uniform 0.05e-9 0.3e-9]}]
}
lappend times 30e-9 80e-9
set rows [lmap t [lsort -real -unique $times] {
    list $t [expr {$t <= 30e-9 ? 11.4e-3 : 11.4e-3 - 22.8e-3 * (1 - exp(-($t - 30e-9) / 4e-9))}]
}]
write_record preamp_step.dat {time diff} $rows

#---- pause records

# VOUT falls 1 V a microsecond from 5.5 V after fall_start until it meets
# its floor, so every crossing is exact under linear interpolation. CLK has
# 0.5 ns edges every 125 ns (a 250 ns period) until clock_end. Every other preset node holds a
# level of its own, so a mirrored name reads another level.
proc pause_record {name en_high fall_start floor clock_end phase_a toggle end} {
    set nodes {}
    foreach stage {1 2} {
        foreach node {fa fb gna gnb lua luab lub lubb pwa pwb wa wb} {
            lappend nodes v(xdut.xstage$stage.$node)
        }
    }
    lappend nodes v(xdut.xcomp.q) v(xdut.xcomp.qb)

    set breakpoints [list 0.0 $fall_start [expr {$fall_start + (5.5 - $floor) * 1e-6}] $end]
    if {$en_high} {
        lappend breakpoints 2e-6 2.001e-6
    }
    if {$toggle ne ""} {
        lappend breakpoints $toggle [expr {$toggle + 1e-9}]
    }
    set clock {0.0 0.0}
    for {set edge 5e-9} {$edge < $clock_end} {set edge [expr {$edge + 125e-9}]} {
        set high [expr {round(($edge - 5e-9) / 125e-9) % 2 == 0}]
        lappend clock $edge [expr {$high ? 0.0 : 1.8}] [expr {$edge + 0.5e-9}] [expr {$high ? 1.8 : 0.0}]
        lappend breakpoints $edge [expr {$edge + 0.5e-9}]
    }
    lappend clock $end [lindex $clock end]

    set enable [expr {$en_high ? {0.0 1.8 2e-6 1.8 2.001e-6 0.0} : {0.0 0.0}}]
    lappend enable $end 0.0
    set level [expr {$phase_a ? 1.8 : 0.0}]
    set phase [list 0.0 $level]
    if {$toggle ne ""} {
        lappend phase $toggle $level [expr {$toggle + 1e-9}] [expr {1.8 - $level}]
    }
    lappend phase $end [lindex $phase end]

    set rows {}
    foreach t [timeline $breakpoints 50e-9 150e-9 [list 0.0 $clock_end]] {
        set vout [expr {max($floor, 5.5 - 1e6 * max(0.0, $t - $fall_start))}]
        set row [list $t [pwl $enable $t] [pwl $clock $t] [pwl $phase $t] $vout \
                     [expr {0.5 * $vout + 1.0}]]
        set index 0
        foreach node $nodes {
            lappend row [expr {0.5 + 0.125 * [incr index]}]
        }
        lappend rows $row
    }
    write_record $name [list time v(en) v(clk) v(xdut.pa) v(vout) v(xdut.v1) {*}$nodes] $rows
}

pause_record pause_pumped.dat 1 2e-6 2.0 6e-6 1 {} 6e-6
pause_record pause_rest.dat   0 0.0  1.0 400e-9 0 {} 10e-6
pause_record pause_toggle.dat 1 2e-6 2.0 6e-6 1 3e-6 6e-6
