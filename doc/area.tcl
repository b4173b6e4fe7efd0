#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# area.tcl  rail area estimate from the cell netlists
#------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

#---- method
# Device area is gate plus source and drain for a MOSFET, the body for a
# poly resistor and the plate for a MIM. The fill factor is the share of a
# block's drawn area that its devices cover.
set top   tobdoublerail
set fill  0.30
set kinds {mos18 mos5 res mim}

#---- reading

proc read_cells {paths} {
    set cells [dict create]

    foreach path $paths {
        set channel [open $path r]
        set text [string tolower [read $channel]]
        close $channel

        # join continuation lines, drop comments
        set statements {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            regsub {\s[$;].*$} $line {} line
            if {[string index $line 0] eq "+"} {
                lset statements end "[lindex $statements end] [string range $line 1 end]"
            } else {
                lappend statements $line
            }
        }

        set cell {}
        foreach line $statements {
            regsub -all {\s*=\s*} $line = line
            set tokens [regexp -all -inline {\S+} $line]
            switch -glob -- [lindex $tokens 0] {
                .subckt {
                    set cell [lindex $tokens 1]
                    dict set cells $cell defaults [parameters [lrange $tokens 2 end]]
                    dict set cells $cell instances {}
                }
                .ends {
                    set cell {}
                }
                x* {
                    if {$cell eq ""} continue
                    set nodes [lsearch -all -inline -not $tokens *=*]
                    set instances [dict get $cells $cell instances]
                    lappend instances [list [lindex $nodes 0] [lindex $nodes end] [parameters $tokens]]
                    dict set cells $cell instances $instances
                }
            }
        }
        if {$cell ne ""} {
            error "area: $path ends inside cell $cell"
        }
    }
    return $cells
}

proc parameters {tokens} {
    set result [dict create]
    foreach token $tokens {
        if {[regexp {^([a-z_][a-z0-9_]*)=(.+)$} $token -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# A value is a number or a braced expression in the parameters of its scope.
proc value {text scope} {
    set text [string trim $text "{}"]
    set expression [regsub -all {\m([a-z_][a-z0-9_]*)\M} $text {[dict get $scope \1]}]
    if {[catch {expr [subst $expression]} result]} {
        error "area: cannot evaluate $text: $result"
    }
    return $result
}

#---- device areas (um2)

proc device_area {model parameters scope} {
    switch -glob -- $model {
        sky130_fd_pr__nfet_01v8 - sky130_fd_pr__pfet_01v8 {
            set kind mos18
        }
        sky130_fd_pr__nfet_g5v0d10v5 - sky130_fd_pr__pfet_g5v0d10v5 {
            set kind mos5
        }
        sky130_fd_pr__res_high_po* {
            set kind res
        }
        sky130_fd_pr__cap_mim_m3_1 {
            set kind mim
        }
        default {
            error "area: no area rule for $model"
        }
    }
    set names [expr {$kind in {mos18 mos5} ? {w l ad as} : {w l}}]
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "area: a $model has no $name"
        }
        set $name [value [dict get $parameters $name] $scope]
    }
    if {$kind in {mos18 mos5}} {
        return [list $kind [expr {$w * $l + $ad + $as}]]
    }
    return [list $kind [expr {$w * $l}]]
}

#---- hierarchy

# Sums the device areas of a cell, by kind, with its parameters in scope.
proc cell_area {cells cell scope} {
    set totals [dict create mos18 0 mos5 0 res 0 mim 0]
    foreach instance [dict get $cells $cell instances] {
        lassign $instance name model parameters
        if {[dict exists $cells $model]} {
            set inner [dict get $cells $model defaults]
            dict for {key text} $parameters {
                dict set inner $key [value $text $scope]
            }
            set part [cell_area $cells $model $inner]
        } else {
            lassign [device_area $model $parameters $scope] kind area
            set part [dict create $kind $area]
        }
        dict for {kind area} $part {
            dict set totals $kind [expr {[dict get $totals $kind] + $area}]
        }
    }
    return $totals
}

#---- drawn areas
# Arguments CELL=AREA give the drawn area of a cell in um2, which then
# stands in place of its estimate.
set drawn [dict create]
foreach argument $argv {
    if {![regexp {^([a-z_][a-z0-9_]*)=([0-9.]+)$} $argument -> cell area]} {
        error "area: argument $argument is not CELL=AREA"
    }
    dict set drawn $cell $area
}

#---- blocks of the top cell

set cells [read_cells [glob -directory [file join $root cells] *.spice]]
if {![dict exists $cells $top]} {
    error "area: no cell $top in cells/"
}

set blocks [dict create]
set passives [dict create mos18 0 mos5 0 res 0 mim 0]
foreach instance [dict get $cells $top instances] {
    lassign $instance name model parameters
    if {[dict exists $cells $model]} {
        set scope [dict get $cells $model defaults]
        dict for {key text} $parameters {
            dict set scope $key [value $text {}]
        }
        dict set blocks "$name $model" [cell_area $cells $model $scope]
    } else {
        lassign [device_area $model $parameters {}] kind area
        dict set passives $kind [expr {[dict get $passives $kind] + $area}]
    }
}
dict set blocks "top passives" $passives

dict for {cell area} $drawn {
    if {[dict size [dict filter $blocks key "* $cell"]] != 1} {
        error "area: $cell is not one block of $top"
    }
}

#---- table

set format "%-20s %10s %8s %9s %8s %8s %8s %5s %8s"
puts [format $format Block "MOS 1.8 V" "MOS 5 V" Resistor MIM Devices Drawn Fill Area]
set total_devices 0
set total_area    0
dict for {block totals} $blocks {
    set devices [tcl::mathop::+ {*}[lmap kind $kinds {dict get $totals $kind}]]
    set cell [lindex $block end]
    if {[dict exists $drawn $cell]} {
        set area       [dict get $drawn $cell]
        set drawn_text [format %.0f $area]
    } else {
        set area       [expr {$devices / $fill}]
        set drawn_text ""
    }
    set total_devices [expr {$total_devices + $devices}]
    set total_area    [expr {$total_area + $area}]
    puts [format $format $block {*}[lmap kind $kinds {format %.0f [dict get $totals $kind]}] \
              [format %.0f $devices] $drawn_text [format %.2f [expr {$devices / $area}]] [format %.0f $area]]
}
puts [format $format rail "" "" "" "" [format %.0f $total_devices] "" \
          [format %.2f [expr {$total_devices / $total_area}]] [format %.0f $total_area]]
puts "areas in um2, undrawn blocks at a fill factor of $fill"
