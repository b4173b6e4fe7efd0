#------------------------------------------------------------------------------
# model.test  record bench of the rail model
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set build  [file join $root build model]
set model  [file join $root model tobdoublerail.sv]
set bench  [file join $root model tb record.sv]
set output [temporaryDirectory]

file mkdir $build

#---- helpers

# Compiles the record bench with NAME=value parameters.
proc compile {name args} {
    global build model bench
    set program [file join $build $name.vvp]
    set options {}
    foreach parameter $args {
        lappend options -P record.$parameter
    }
    exec iverilog -g2012 {*}$options -o $program $model $bench 2>@1
    return $program
}

# Runs a compiled bench and returns its exit status and output.
proc run {program args} {
    if {[catch {exec vvp -n $program {*}$args 2>@1} text options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $text
        }
        return [list [lindex $code 2] $text]
    }
    return [list 0 $text]
}

# The lines "name = number" of a run, as a dict.
proc figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

#---- values of the rail at rest

set r_rest  3.0e6
set c_total [expr {100.0e-12 + 2.3e-12}]

# VOUT after a time with a constant load, draining through R_REST alone
proc decay {start load time} {
    global r_rest c_total
    set tau [expr {$r_rest * $c_total}]
    return [expr {($start + $load * $r_rest) * exp(-$time / $tau) - $load * $r_rest}]
}

#---- a load profile with the enable held low

set held [compile held T_EN=1.0 VOUT0=5.5 T_STOP=3.0e-6 RECORD_EVERY=100]
set record_path [file join $output model_record.csv]
file delete $record_path
lassign [run $held +load=[case load_step.txt] +record=$record_path] held_status held_text
set held_figures [figures $held_text]

test model-1.1 {a run with a load profile ends normally} -body {
    set held_status
} -result 0

test model-1.2 {the load steps to 10 uA at 1 us: lowest VOUT at the end} -body {
    dict get $held_figures vout_min_v
} -match within -result [list [decay [decay 5.5 0.0 1.0e-6] 10.0e-6 2.0e-6] 1e-3]

test model-1.3 {a load of twice the step or of the other sign fails the match} -body {
    set expected [list [decay [decay 5.5 0.0 1.0e-6] 10.0e-6 2.0e-6] 1e-3]
    list [within $expected [decay [decay 5.5 0.0 1.0e-6] 20.0e-6 2.0e-6]] \
         [within $expected [decay [decay 5.5 0.0 1.0e-6] -10.0e-6 2.0e-6]]
} -result {0 0}

test model-1.4 {highest VOUT is the start} -body {
    dict get $held_figures vout_max_v
} -match within -result {5.5 1e-6}

test model-1.5 {no toggle and no pair with the enable low} -body {
    list [dict get $held_figures toggles] [dict get $held_figures pairs]
} -result {0 0}

test model-1.6 {the record has its header and one line every 100 steps} -body {
    set channel [open $record_path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lindex $lines 0] [llength $lines] [lindex [split [lindex $lines 1] ,] 0] \
         [lindex [split [lindex $lines end] ,] 0]
} -result {time,vout,fb,pump,phase 301 1.00000000e-08 3.00000000e-06}

#---- open loop

set open [compile open VREF_DC=2.0 VOUT0=5.5 T_STOP=1.0e-6]
lassign [run $open] open_status open_text
set open_figures [figures $open_text]

# EN is high from the start, so the first rising edge (25 ns) enables the
# captures at 33.3, 58.3 ... 983.3 ns, and every one of them toggles.
test model-2.1 {open loop toggles at every capture edge} -body {
    list $open_status [dict get $open_figures toggles]
} -result {0 39}

test model-2.2 {each back-to-back toggle closes one pair} -body {
    dict get $open_figures pairs
} -result 38

#---- inputs that must fail

test model-3.1 {a missing load file fails} -body {
    run $held +load=[file join $output no_such_load.txt]
} -match glob -result {[1-9]* {*record: cannot open load file */no_such_load.txt*}}

test model-3.2 {a current with a unit suffix fails and names its line} -body {
    run $held +load=[case load_unit.txt]
} -match glob -result {[1-9]* {*load_unit.txt line 2 is not "time_s current_A": 1.0e-6     10u*}}

test model-3.3 {a time that goes back fails} -body {
    run $held +load=[case load_backwards.txt]
} -match glob -result {[1-9]* {*load_backwards.txt line 3: time 1e-06 s goes back*}}

test model-3.4 {a profile of comments only fails} -body {
    run $held +load=[case load_comments.txt]
} -match glob -result {[1-9]* {*load_comments.txt holds no load line*}}

test model-3.5 {a record file that cannot be written fails} -body {
    run $held +record=[file join $output no_such_folder record.csv]
} -match glob -result {[1-9]* {*record: cannot write record file *}}

#---- a planted bug in a copy

test model-4.1 {the self-checking testbench fails on a swapped offset sign} -body {
    set copy [file join $output model_offset_sign]
    file delete -force $copy
    file mkdir [file join $copy model]
    file copy $model [file join $copy model]
    exec patch -s -p1 -d $copy -i [case model_offset_sign.patch] 2>@1
    set program [file join $build selfcheck_offset_sign.vvp]
    exec iverilog -g2012 -o $program [file join $copy model tobdoublerail.sv] \
        [file join $root model tb selfcheck.sv] 2>@1
    lassign [run $program] status text
    list [expr {$status != 0}] [regexp -all -line {^FAIL  regulation, small packets, VOS [+-]5 mV} $text] \
         [regexp -line {^12 passed, 2 failed$} $text]
} -result {1 2 1}

cleanupTests
