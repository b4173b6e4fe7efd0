#------------------------------------------------------------------------------
# comparator.tcl  comparator layout from the PDK device generators
#------------------------------------------------------------------------------
drc off
load comparator
units internal
snap internal

#---- pitches and clearances (um)
set column_pitch  2.3
set quad_pitch    2.0
set res_pitch     1.5
set track_pitch   0.7
set track_width   0.34
set stub_width    0.28
set trunk_width   0.4
set clearance     0.5
set ring_gap      1.0
set dummy_gap     0.6
set tap_width     0.41

#---- drawing primitives

proc internal {value} {
    return [expr {round($value / 0.005)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
               [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y width height} {
    rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
                [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# Tap bar along x or y, diffusion up to first metal.
proc tap {kind x1 y1 x2 y2} {
    global tap_width
    foreach {layer inset half} [list ${kind}d 0 [expr {$tap_width / 2}] ${kind}c 0.12 0.085 \
                                     li 0.04 0.085  mcon 0.2 0.085  metal1 0.1 0.165] {
        if {$y1 == $y2} {
            rect $layer [expr {$x1 + $inset}] [expr {$y1 - $half}] \
                        [expr {$x2 - $inset}] [expr {$y1 + $half}]
        } else {
            rect $layer [expr {$x1 - $half}] [expr {$y1 + $inset}] \
                        [expr {$x1 + $half}] [expr {$y2 - $inset}]
        }
    }
}

proc ring {kind x1 y1 x2 y2} {
    global tap_width
    set half [expr {$tap_width / 2}]
    tap $kind [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y1
    tap $kind [expr {$x1 - $half}] $y2 [expr {$x2 + $half}] $y2
    tap $kind $x1 [expr {$y1 - $half}] $x1 [expr {$y2 + $half}]
    tap $kind $x2 [expr {$y1 - $half}] $x2 [expr {$y2 + $half}]
}

#---- devices

# Place a generator cell with its centre at x, y.
proc place {name model x y args} {
    global device
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    lassign [box values] left bottom right top
    move to [expr {[internal $x] - ($right - $left) / 2}] \
            [expr {[internal $y] - ($top - $bottom) / 2}]
    select clear
    set device($name) [dict create x $x y $y args $args \
        half_height [expr {($top - $bottom) * 0.005 / 2}]]
}

proc parameter {name key} {
    global device
    return [dict get $device($name) args $key]
}

proc position {name key} {
    global device
    return [dict get $device($name) $key]
}

#---- channels, pins and trunks
# A channel is a stack of horizontal metal-3 tracks. Each terminal rises or
# falls to its net's track on a metal-2 stub, and nets that reach more than
# one channel are joined by a vertical metal-4 trunk.

proc channel {name bottom rows} {
    global track track_pitch track_y track_row
    set index 0
    foreach row $rows {
        foreach net $row {
            set track_y($name,$net) [expr {$bottom + ($index + 0.5) * $track_pitch}]
            set track($name,$net) {}
            lappend track_row($name,$index) $net
        }
        incr index
    }
    return [expr {$bottom + $index * $track_pitch}]
}

# Stub from a first-metal landing at x, y to the net's track.
proc stub {name net x y} {
    global track track_y stub_width
    set target $track_y($name,$net)
    set direction [expr {$target > $y ? 1 : -1}]
    square via1 $x $y 0.26 0.26
    rect metal2 [expr {$x - $stub_width / 2}] [expr {$y - $direction * 0.16}] \
                [expr {$x + $stub_width / 2}] [expr {$target + $direction * 0.19}]
    square via2 $x $target 0.28 0.28
    lappend track($name,$net) $x
}

# Landings follow the generator's drawing: contact strips are centred
# 0.145 um outside the gate edge, and gate pads end 0.05 um inside the cell.
proc strip {name side net channel} {
    set w [parameter $name w]
    set x [expr {[position $name x] + $side * ([parameter $name l] / 2 + 0.145)}]
    set y [position $name y]
    set direction [expr {[track_above $channel $net $y] ? 1 : -1}]
    set y [expr {$y + $direction * ($w / 2 - 0.16)}]
    square metal1 $x $y 0.26 0.32
    stub $channel $net $x $y
}

# Both gate pads get a landing, because a bare pad is under the first-metal
# minimum area.
proc gate {name net channel} {
    set x [position $name x]
    set y [position $name y]
    set offset [expr {[position $name half_height] - 0.15}]
    square metal1 $x [expr {$y + $offset}] 0.32 0.26
    square metal1 $x [expr {$y - $offset}] 0.32 0.26
    set direction [expr {[track_above $channel $net $y] ? 1 : -1}]
    stub $channel $net $x [expr {$y + $direction * $offset}]
}

proc resistor_end {name net channel} {
    set x [position $name x]
    set y [position $name y]
    set direction [expr {[track_above $channel $net $y] ? 1 : -1}]
    stub $channel $net $x [expr {$y + $direction * ([position $name half_height] - 0.22)}]
}

proc track_above {channel net y} {
    global track_y
    return [expr {$track_y($channel,$net) > $y}]
}

# Tracks span their stubs and trunk, with margin for the minimum area.
proc track_span {name net} {
    global track trunk
    set points $track($name,$net)
    if {[info exists trunk($net)]} {
        lappend points $trunk($net)
    }
    set points [lsort -real $points]
    return [list [expr {[lindex $points 0] - 0.5}] [expr {[lindex $points end] + 0.5}]]
}

# Nets that share a row must leave metal-3 spacing between them, or the
# script stops rather than short them.
proc draw_tracks {} {
    global track_y track_row track_width
    foreach key [array names track_row] {
        set name [lindex [split $key ,] 0]
        set spans {}
        foreach net $track_row($key) {
            lassign [track_span $name $net] left right
            foreach {other other_left other_right} $spans {
                if {$left < $other_right + 0.3 && $other_left < $right + 0.3} {
                    error "channel $name: $net and $other overlap on one row"
                }
            }
            lappend spans $net $left $right
            rect metal3 $left  [expr {$track_y($name,$net) - $track_width / 2}] \
                        $right [expr {$track_y($name,$net) + $track_width / 2}]
        }
    }
}

proc draw_trunks {} {
    global track track_y trunk trunk_width
    foreach net [array names trunk] {
        set levels {}
        foreach key [array names track *,$net] {
            lappend levels $track_y($key)
            square via3 $trunk($net) $track_y($key) 0.32 0.32
        }
        set levels [lsort -real $levels]
        rect metal4 [expr {$trunk($net) - $trunk_width / 2}] [expr {[lindex $levels 0] - 0.3}] \
                    [expr {$trunk($net) + $trunk_width / 2}] [expr {[lindex $levels end] + 0.3}]
    }
}

#---- floor plan
# Rows from the bottom: load resistors, input quad, NMOS logic, PMOS logic.
# The StrongARM and the SR latch halves mirror about x = 0. Both logic rows
# bring their drains into one channel between them, so only nets that reach
# a gate of each row need a trunk.

array set trunk {
    VDD       -10.35
    VSS        -7.2
    qb        -12.1
    q          12.1
    set        -8.6
    reset       8.6
    setb       -5.75
    resetb      5.75
    STROBE      0.0
    amp_n      -1.0
    amp_p       1.0
    tail        0.0
    INP        -3.0
    INN         3.0
}

#---- load resistor array
# Slot order D T N P P N T D puts both loads on one centroid. Each load ends
# on amp_n or amp_p at the unit nearer its trunk, and both tail units stand
# at the ends.
# name   bottom     top
set slots {
    xrdm1  VSS        VSS
    xrt1   VSS        tail
    xrln2  load_n1    amp_n
    xrlp1  load_p1    VDD
    xrlp2  load_p1    amp_p
    xrln1  load_n1    VDD
    xrt2   VSS        tail
    xrdm2  VSS        VSS
}

set y 0
set y [channel resistor_bottom $y {
    {load_n1} {load_p1}
}]

set res_length      33
set res_half        18.58
set res_ring_bottom [expr {$y + $clearance + $tap_width / 2}]
set res_center      [expr {$res_ring_bottom + $tap_width / 2 + $ring_gap + $res_half}]
set res_ring_top    [expr {$res_center + $res_half + $ring_gap + $tap_width / 2}]
set y [expr {$res_ring_top + $tap_width / 2 + $clearance}]

set y [channel resistor_top $y {
    {amp_n amp_p} {VDD} {tail} {VSS}
}]

#---- input quad
# Cross-coupled quad with a dummy at each row end:
#   top row     dummy  xmip1  xmin1  dummy
#   bottom row  dummy  xmin2  xmip2  dummy
set quad {
    top     xmdm1  -1.5  {}
    top     xmip1  -0.5  {INP amp_n tail}
    top     xmin1   0.5  {INN tail  amp_p}
    top     xmdm2   1.5  {}
    bottom  xmdm3  -1.5  {}
    bottom  xmin2  -0.5  {INN amp_p tail}
    bottom  xmip2   0.5  {INP tail  amp_n}
    bottom  xmdm4   1.5  {}
}
set quad_half 3.44

set y [expr {$y + $clearance}]
set y [channel quad_bottom $y {{INP} {INN}}]
set quad_ring_bottom [expr {$y + $clearance + $tap_width / 2}]
set quad_low         [expr {$quad_ring_bottom + $tap_width / 2 + $ring_gap + $quad_half}]
set y [expr {$quad_low + $quad_half + $clearance}]
set y [channel quad_lower $y {{amp_n} {amp_p} {tail}}]
set y [channel quad_upper $y {{amp_n amp_p} {tail}}]
set quad_high        [expr {$y + $clearance + $quad_half}]
set quad_ring_top    [expr {$quad_high + $quad_half + $ring_gap + $tap_width / 2}]
set y [expr {$quad_ring_top + $tap_width / 2 + $clearance}]
set y [channel quad_top $y {{INP} {INN} {VSS}}]

#---- NMOS logic row
# name    w     l     column  left       gate     right
set nmos {
    xmon    1     0.15  -6      PUMP       qb       VSS
    xmb4    0.42  0.15  -5      VSS        q        qb
    xmb3    0.42  0.15  -4      qb         set      VSS
    xmsin   0.84  0.15  -3      set        setb     VSS
    xmsn    1     0.3   -2      setb       resetb   mid_set
    xmsi    2     0.5   -1      mid_set    amp_n    sa_tail
    xmst    2     0.15   0      sa_tail    STROBE   VSS
    xmri    2     0.5    1      sa_tail    amp_p    mid_reset
    xmrn    1     0.3    2      mid_reset  setb     resetb
    xmrin   0.84  0.15   3      VSS        resetb   reset
    xmq3    0.42  0.15   4      VSS        reset    q
    xmq4    0.42  0.15   5      q          qb       VSS
}
set nmos_half 1.44

set y [expr {$y + $clearance}]
set y [channel nmos_gates $y {
    {setb} {STROBE VSS} {resetb} {set amp_n amp_p reset} {q} {qb}
}]
set ptap_y  [expr {$y + $clearance + $tap_width / 2}]
set nmos_y  [expr {$ptap_y + $tap_width / 2 + $clearance + $nmos_half}]
set y [expr {$nmos_y + $nmos_half + $clearance}]

#---- shared drain channel
set y [channel drains $y {
    {VSS} {sa_tail} {qb_mid mid_set mid_reset q_mid} {qb setb resetb q} {PUMP set reset} {VDD}
}]

#---- PMOS logic row
# Columns sit half a pitch from the NMOS ones, so drain stubs from both rows
# share one channel without meeting.
# name    w     l     column  left       gate     right
set pmos {
    xmop    2     0.15  -6.5    PUMP       qb       VDD
    xmb2    0.84  0.15  -5.5    qb         q        qb_mid
    xmb1    0.84  0.15  -4.5    qb_mid     set      VDD
    xmsip   0.42  0.15  -3.5    set        setb     VDD
    xmsr1   0.42  0.15  -2.5    setb       STROBE   VDD
    xmsp    1     0.3   -1.5    setb       resetb   VDD
    xmsr2   0.42  0.15  -0.5    mid_set    STROBE   VDD
    xmrr2   0.42  0.15   0.5    VDD        STROBE   mid_reset
    xmrp    1     0.3    1.5    VDD        setb     resetb
    xmrr1   0.42  0.15   2.5    VDD        STROBE   resetb
    xmrip   0.42  0.15   3.5    VDD        resetb   reset
    xmq1    0.84  0.15   4.5    VDD        reset    q_mid
    xmq2    0.84  0.15   5.5    q_mid      qb       q
}
set pmos_half 1.485

set pmos_y  [expr {$y + $clearance + $pmos_half}]
set ntap_y  [expr {$pmos_y + $pmos_half + $clearance + $tap_width / 2}]
set y [expr {$ntap_y + $tap_width / 2 + $clearance}]
set y [channel pmos_gates $y {
    {setb} {set STROBE} {resetb} {VDD reset} {q} {qb}
}]

#---- resistors
# Ends on VSS run straight to the ring on first metal.
set slot 0
foreach {name bottom_net top_net} $slots {
    set x [expr {($slot - 3.5) * $res_pitch}]
    place $name sky130_fd_pr__res_high_po_0p69 $x $res_center l $res_length guard 0
    set pad [expr {$res_half - 0.03}]
    foreach net [list $bottom_net $top_net] side {-1 1} channel {resistor_bottom resistor_top} {
        if {$net eq "VSS"} {
            set ring [expr {$side > 0 ? $res_ring_top : $res_ring_bottom}]
            rect metal1 [expr {$x - 0.295}] [expr {$res_center + $side * ($pad - 0.3)}] \
                        [expr {$x + 0.295}] $ring
        } else {
            resistor_end $name $net $channel
        }
    }
    incr slot
}

set res_edge [expr {3.5 * $res_pitch + 0.345 + $ring_gap + $tap_width / 2}]
ring ps [expr {-$res_edge}] $res_ring_bottom $res_edge $res_ring_top
stub resistor_top VSS 0 $res_ring_top

#---- input quad
set quad_edge [expr {$quad_pitch * 1.5 + 0.59 + $dummy_gap + $tap_width / 2}]
foreach {row name column nets} $quad {
    set x [expr {$column * $quad_pitch}]
    set y [expr {$row eq "top" ? $quad_high : $quad_low}]
    place $name sky130_fd_pr__nfet_01v8 $x $y w 6 l 0.6 nf 1 guard 0
    if {$nets eq {}} {
        # Dummies are shorted on first metal and tied to the ring beside them.
        set side [expr {$column < 0 ? -1 : 1}]
        rect metal1 [expr {$x - 0.56}] [expr {$y - 3.39}] [expr {$x + 0.56}] [expr {$y + 3.39}]
        rect metal1 $x [expr {$y - 0.25}] [expr {$side * $quad_edge}] [expr {$y + 0.25}]
        continue
    }
    lassign $nets gate_net left_net right_net
    set gate_channel  [expr {$row eq "top" ? "quad_top" : "quad_bottom"}]
    set drain_channel [expr {$row eq "top" ? "quad_upper" : "quad_lower"}]
    gate  $name $gate_net $gate_channel
    strip $name -1 $left_net  $drain_channel
    strip $name  1 $right_net $drain_channel
}

ring ps [expr {-$quad_edge}] $quad_ring_bottom $quad_edge $quad_ring_top
stub quad_top VSS 0 $quad_ring_top

#---- logic rows
foreach {name w l column left gate_net right} $nmos {
    place $name sky130_fd_pr__nfet_01v8 [expr {$column * $column_pitch}] $nmos_y \
        w $w l $l nf 1 guard 0
    gate  $name $gate_net nmos_gates
    strip $name -1 $left  drains
    strip $name  1 $right drains
}

foreach {name w l column left gate_net right} $pmos {
    place $name sky130_fd_pr__pfet_01v8 [expr {$column * $column_pitch}] $pmos_y \
        w $w l $l nf 1 guard 0
    gate  $name $gate_net pmos_gates
    strip $name -1 $left  drains
    strip $name  1 $right drains
}

#---- taps and well
# Each tap bar reaches its supply track between two gate stubs.
set row_left  [expr {-7 * $column_pitch}]
set row_right [expr {6 * $column_pitch}]
tap ps $row_left $ptap_y $row_right $ptap_y
stub nmos_gates VSS [expr {-3.5 * $column_pitch}] $ptap_y

rect nwell [expr {$row_left - 0.4}] [expr {$pmos_y - $pmos_half - 0.4}] \
           [expr {$row_right + 0.4}] [expr {$ntap_y + $tap_width / 2 + 0.4}]
tap ns $row_left $ntap_y $row_right $ntap_y
stub pmos_gates VDD [expr {-5 * $column_pitch}] $ntap_y

#---- wiring
draw_tracks
draw_trunks

#---- ports
# Labels sit on a trunk where the net has one, otherwise on its track.
foreach net {INP INN STROBE PUMP VDD VSS} {
    set key [lindex [array names track_y *,$net] 0]
    if {[info exists trunk($net)]} {
        square metal4 $trunk($net) $track_y($key) 0.2 0.2
        label $net c metal4
    } else {
        square metal3 [lindex $track($key) 0] $track_y($key) 0.2 0.2
        label $net c metal3
    }
    port make
}

#---- output
select top cell
gds write comparator
quit -noprompt
