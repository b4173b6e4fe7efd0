#------------------------------------------------------------------------------
# divider.tcl  feedback divider layout from the PDK device generators
#------------------------------------------------------------------------------
drc off
load divider
units internal
snap internal

#---- pitches and sizes (um)
set unit_length   660
set unit_pitch    1.17
set track_pitch   0.8
set track_width   0.4
set riser_pitch   1.0
set riser_width   0.4
set trunk_width   1.0
set cap_gap       1.5
set big_cap       25

# Generator geometry of the resistor field, nx 13 with its own ring.
set pad_y   [expr {$unit_length / 2 + 1.0}]
set ring_x  [expr {6 * $unit_pitch + 0.91}]
set ring_y  [expr {$unit_length / 2 + 2.645}]

#---- drawing primitives

proc internal {value} {
    return [expr {round($value / 0.005)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
               [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Horizontal or vertical wire of a given width between two points.
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    }
}

# Via stacks with their landings, from first metal up to a named metal.
proc via {x y from to} {
    set levels {metal1 metal2 metal3 metal4}
    set cuts   {via1 via2 via3}
    set sizes  {0.26 0.28 0.32}
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i} {
        square [lindex $levels $i] $x $y 0.5
        square [lindex $levels [expr {$i + 1}]] $x $y 0.5
        square [lindex $cuts $i] $x $y [lindex $sizes $i]
    }
}

# Place a generator cell centred at x, y.
proc place {name model x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    lassign [box values] left bottom right top
    move to [expr {[internal $x] - ($right - $left) / 2}] \
            [expr {[internal $y] - ($top - $bottom) / 2}]
    select clear
}

#---- MIM capacitor geometry
# A generator plate of side s has its capacitor 0.73 um left of the cell
# origin, its bottom-plate metal 3 reaching s/2 + 0.93 each way and its
# top-plate metal 4 from s/2 + 0.535 left to s/2 - 0.925 right.

proc plate_left   {x s} { return [expr {$x - $s / 2.0 - 0.93}] }
proc plate_right  {x s} { return [expr {$x + $s / 2.0 + 0.93}] }
proc top_plate_x  {x s} { return [expr {$x - 0.73}] }

#==============================================================================
#---- resistor field
#==============================================================================
# Slot order D T T T T B T B T T T T D puts both strings on one centroid.
# slot  north  south
set slots {
    0   VSS    VSS
    1   TOP    nt1
    2   nt2    nt1
    3   nt2    nt3
    4   nt4    nt3
    5   nb1    VSS
    6   nt4    nt5
    7   nb1    FB
    8   nt6    nt5
    9   nt6    nt7
    10  nt8    nt7
    11  nt8    FB
    12  VSS    VSS
}

place field sky130_fd_pr__res_high_po_0p69 0 0 w 0.69 l $unit_length nx 13 guard 1

# Ring tied down on first metal along both sides.
foreach side {-1 1} {
    set x [expr {$side * $ring_x}]
    rect mcon   [expr {$x - 0.085}] [expr {-$ring_y + 0.3}] [expr {$x + 0.085}] [expr {$ring_y - 0.3}]
    rect metal1 [expr {$x - 0.145}] [expr {-$ring_y + 0.25}] [expr {$x + 0.145}] [expr {$ring_y - 0.25}]
}

#==============================================================================
#---- channels
#==============================================================================
# Each channel is a stack of second-metal tracks, first row next to the ring.
# Stubs rise from the end pads on first metal.

set channel(north) {TOP nt2 nt4 nt8 nt6 nb1}
set channel(south) {VSS nt1 nt3 nt5 nt7 FB}

proc track_y {side net} {
    global channel ring_y track_pitch
    set row  [lsearch $channel($side) $net]
    set sign [expr {$side eq "north" ? 1 : -1}]
    return [expr {$sign * ($ring_y + 1.2 + $row * $track_pitch)}]
}

# The capacitor column stands right of the field, behind the TOP trunk.
set trunk_x   [expr {$ring_x + 7.5}]
set column_x  [expr {$trunk_x + $trunk_width / 2 + 1.5}]

# Riser x of each node, the highest or lowest plate outermost.
array set riser {
    nt8  1  nt6  2  nt4  3  nt2  4
    nt7  1  nt5  2  nt3  3  nt1  4  FB  5
}
foreach net [array names riser] {
    set riser($net) [expr {$trunk_x - 0.5 - $riser($net) * $riser_pitch}]
}

set track_end(TOP) $trunk_x
set track_end(VSS) [expr {$column_x + $big_cap + 3.0}]
set track_end(nb1) 0
foreach net [array names riser] {
    set track_end($net) $riser($net)
}

foreach side {north south} sign {1 -1} column {1 2} {
    foreach {slot north_net south_net} $slots {
        set net  [lindex [list $slot $north_net $south_net] $column]
        set x    [expr {($slot - 6) * $unit_pitch}]
        set pad  [expr {$sign * $pad_y}]
        if {$slot == 0 || $slot == 12} {
            # Dummies are strapped to the ring beside them.
            set edge [expr {$slot == 0 ? -$ring_x : $ring_x}]
            rect metal1 $edge [expr {$pad - 0.5}] $x [expr {$pad + 0.5}]
            continue
        }
        set y [track_y $side $net]
        wire metal1 0.3 $x $pad $x $y
        via $x $y metal1 metal2
        lappend taps($side,$net) $x
    }
}

# Ring corners join the VSS track.
foreach x [list [expr {-$ring_x}] $ring_x] {
    set y [track_y south VSS]
    wire metal1 0.29 $x [expr {-$ring_y + 0.25}] $x $y
    via $x $y metal1 metal2
    lappend taps(south,VSS) $x
}

foreach key [array names taps] {
    lassign [split $key ,] side net
    set xs [lsort -real [concat $taps($key) $track_end($net)]]
    set y  [track_y $side $net]
    wire metal2 $track_width [expr {[lindex $xs 0] - 0.25}] $y [expr {[lindex $xs end] + 0.25}] $y
}

#==============================================================================
#---- capacitor column
#==============================================================================
# Node plates take their bottom plate on TOP and their top plate from a
# fourth-metal riser. The eleven FB plates share one riser, two of them with
# the bottom plate on TOP and nine on VSS.
# name     net   bottom  side
set north_plates {
    xcg8   nt8   TOP     2.71
    xcg6   nt6   TOP     4.70
    xcg4   nt4   TOP     6.39
    xcg2   nt2   TOP     10.49
}
set fb_plates {
    xcbot1 FB    VSS     25
    xcbot2 FB    VSS     25
    xcbot3 FB    VSS     25
    xctop1 FB    TOP     25
    xcbot4 FB    VSS     25
    xcbot5 FB    VSS     25
    xcbot6 FB    VSS     25
    xctop2 FB    TOP     25
    xcbot7 FB    VSS     25
    xcbot8 FB    VSS     25
    xcbot9 FB    VSS     25
    xctrim FB    TOP     2.96
}
set south_plates {
    xcg7   nt7   TOP     3.49
    xcg5   nt5   TOP     5.24
    xcg3   nt3   TOP     7.88
    xcg1   nt1   TOP     16.33
}

proc plate {name net bottom s y} {
    global column_x riser trunk_x track_end
    set x [expr {$column_x + $s / 2.0 + 0.93}]
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $s l $s
    wire metal4 0.5 $riser($net) $y [top_plate_x $x $s] $y
    if {$bottom eq "TOP"} {
        wire metal3 0.5 $trunk_x [expr {$y - $s / 4.0}] [plate_left $x $s] [expr {$y - $s / 4.0}]
    } else {
        wire metal3 1.0 [plate_right $x $s] $y $track_end(VSS) $y
    }
}

# Plates run down from the north channel and up from the south one. Each
# node riser ends at its own plate, the FB riser at the farthest FB plate.
set y [expr {$ring_y - 1.0}]
foreach {name net bottom s} [concat $north_plates $fb_plates] {
    set center [expr {$y - $s / 2.0 - 0.2}]
    plate $name $net $bottom $s $center
    if {![info exists reach($net)] || $net ne "FB"} {
        set reach($net) $center
    }
    if {$bottom eq "VSS" && ![info exists reach(VSS)]} {
        set reach(VSS) $center
    }
    set y [expr {$center - $s / 2.0 - 0.2 - $cap_gap}]
}

set y [expr {-$ring_y + 1.0}]
foreach {name net bottom s} $south_plates {
    set center [expr {$y + $s / 2.0 + 0.2}]
    plate $name $net $bottom $s $center
    set reach($net) $center
    set y [expr {$center + $s / 2.0 + 0.2 + $cap_gap}]
}

#---- risers and trunks
foreach net [array names riser] {
    set side [expr {$net in $channel(north) ? "north" : "south"}]
    set y [track_y $side $net]
    via $riser($net) $y metal2 metal4
    wire metal4 $riser_width $riser($net) $y $riser($net) $reach($net)
}

set y [track_y north TOP]
via $trunk_x $y metal2 metal3
wire metal3 $trunk_width $trunk_x [expr {$y + 0.25}] $trunk_x [expr {-$ring_y}]

set y [track_y south VSS]
via $track_end(VSS) $y metal2 metal3
wire metal3 $trunk_width $track_end(VSS) [expr {$y - 0.25}] $track_end(VSS) $reach(VSS)

#==============================================================================
#---- nb1 compensation
#==============================================================================
# The smallest plate, from nb1 to nt6, drawn above the north channel between
# the units it joins. nt6 rises on third metal to the bottom plate, nb1 on fourth metal to
# the top plate.
set s    2.00
set base [track_y north nb1]
set x    1.0
set y    [expr {$base + 2.5 + $s / 2.0 + 0.2}]
place xcnb1 sky130_fd_pr__cap_mim_m3_1 $x $y w $s l $s

via 0 $base metal2 metal4
wire metal4 0.5 0 $base 0 $y

set from [track_y north nt6]
via 2.8 $from metal2 metal3
wire metal3 0.5 2.8 $from 2.8 $y

#==============================================================================
#---- ports
#==============================================================================
proc pin {name layer x y} {
    square $layer $x $y 0.2
    label $name c $layer
    port make
}

pin TOP metal3 $trunk_x 0
pin FB  metal4 $riser(FB) 0
pin VSS metal3 $track_end(VSS) [track_y south VSS]

#---- write
select top cell
gds write divider
quit -noprompt
