#------------------------------------------------------------------------------
# records.tcl  long load-step and burst records of the model
#------------------------------------------------------------------------------
# make model-records runs this from the project's root. Each corner's
# parameters come from the blocks bench of the sign-off configuration, run
# by signoff sim at that corner, and every record then runs in Icarus.
source [file join [file dirname [file normalize [info script]]] blocks.tcl]
source [file join $model::root model icarus.tcl]

set root    $model::root
set corners {tt slow_cold fast_hot}
set work    [file join $root build model records]
set table   [file join $root doc model_records.md]

#---- records
# Each starts from 0 V with EN at 1 us, so every mode after it is one that
# the rail reaches by itself. Figures are taken from 100 us on.
set from 100e-6
set burst {0 0}
for {set start 100e-6} {$start < 1090e-6} {set start [expr {$start + 20e-6}]} {
    lappend burst $start 10e-6 [expr {$start + 2e-6}] 0
}
set records [dict create \
    loadstep [dict create stop 1.1e-3 about "0 to 10 uA at 200, 700 and 1000 us, back at 500, 900 and 1001 us" \
        load {0 0 200e-6 10e-6 500e-6 0 700e-6 10e-6 900e-6 0 1000e-6 10e-6 1001e-6 0}] \
    burst    [dict create stop 1.1e-3 about "bursts of 10 uA for 2 us every 20 us from 100 us" \
        load $burst]]

#---- parameters at each corner
file delete -force $work
file mkdir $work
set out [file join $work blocks]
if {[catch {exec signoff sim -j [llength $corners] --out $out \
        signoff/tobdoublerail.toml blocks --corner [join $corners ,] >@ stdout 2>@ stderr} message]} {
    # signoff sim exits 1 when a printed figure misses a row; every
    # parameter file must still be there, which the reads below check.
    puts "records: signoff sim: $message"
}
foreach corner $corners {
    set path [file join $out spec blocks $corner parameters.txt]
    if {![file isfile $path]} {
        error "records: the blocks bench left no parameters at $corner ($path)"
    }
    set channel [open $path]
    set parameters($corner) {}
    foreach line [split [string trim [read $channel]] \n] {
        lassign $line key value
        if {![string is double -strict $value]} {
            error "records: $path has no number for $key"
        }
        dict set parameters($corner) $key $value
    }
    close $channel
}

#---- runs
set rows {}
foreach corner $corners {
    dict for {name record} $records {
        set folder [file join $work $corner]
        file mkdir $folder
        set profile [file join $folder $name.load]
        set channel [open $profile w]
        foreach {time current} [dict get $record load] {
            puts $channel "$time $current"
        }
        close $channel

        set status ok
        if {[catch {
            set run [model::icarus $parameters($corner) $name \
                [dict create VOUT0 0 T_STOP [dict get $record stop] ILOAD_DC 0 \
                     T_EN 1e-6 RECORD_EVERY 10 LOAD $profile] $folder]
            set times [dict get $run times]
            set vout  [dict get $run vout]
            set to    [lindex $times end]
            set window [lindex [meas::window $times $vout $from $to] 1]
            set low  [tcl::mathfunc::min {*}$window]
            set high [tcl::mathfunc::max {*}$window]
            set figures [list \
                [format %.4f [meas::mean $times $vout $from $to]] [format %.4f $low] [format %.4f $high] \
                [format %.1f [expr {1e3 * ($high - $low)}]] \
                [llength [lmap time [dict get $run toggles] {
                    if {$time < $from} continue
                    set time
                }]] \
                [meas::back_to_back [dict get $run toggles] $from $to 25e-9]]
            if {$low < 5.335 || $high > 5.665} {
                set status "missed: outside 5.335 to 5.665 V"
            }
        } message]} {
            set figures [lrepeat 6 -]
            set status "failed: [lindex [split $message \n] 0]"
        }
        lappend rows [list $corner $name {*}$figures $status]
        puts "$corner $name: $figures $status"
    }
}

#---- table
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set channel [open $table w]
puts $channel "<!-- Written by model/records.tcl (make model-records); do not edit. -->"
puts $channel ""
puts $channel "# Long records of the real-number model"
puts $channel ""
puts $channel "Run of $date. Every figure comes from the model, with the parameters of its block benches at each corner (schematic pump, extracted comparator and divider). Each record starts from 0 V with EN at 1 us and 100 pF on the output, and its figures are taken from 100 us to its end. A record fails when its output leaves 5.335 to 5.665 V."
puts $channel ""
dict for {name record} $records {
    puts $channel "- $name: [dict get $record about], [expr {1e3 * [dict get $record stop]}] ms."
}
puts $channel ""
puts $channel "| Corner | Record | Mean (V) | Lowest (V) | Highest (V) | Peak to peak (mV) | Toggles | Back-to-back | Result |"
puts $channel "|---|---|---|---|---|---|---|---|---|"
foreach row $rows {
    puts $channel "| [join $row { | }] |"
}
puts $channel ""
puts $channel "The parameters of each corner, from its blocks bench:"
puts $channel ""
puts $channel "| Corner | Voc (V) | Cp (pF) | Rout (kOhm) | Dip (pC) | Transfer tau (ns) | Preamplifier tau (ns) | Offset (mV) | Delay (ns) |"
puts $channel "|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    set p $parameters($corner)
    puts $channel [format "| %s | %.3f | %.3f | %.2f | %.3f | %.2f | %.2f | %.2f | %.2f |" $corner \
        [dict get $p VOC] [expr {1e12 * [dict get $p CP]}] [expr {1e-3 * [dict get $p ROUT]}] \
        [expr {1e12 * [dict get $p Q_DIP]}] [expr {1e9 * [dict get $p TAU_TRANSFER]}] \
        [expr {1e9 * [dict get $p TAU_PRE]}] [expr {1e3 * [dict get $p VOS]}] [expr {1e9 * [dict get $p T_DECISION]}]]
}
close $channel

#---- result
# The table keeps every record, failures too; the target fails after it.
if {[llength [lsearch -all -inline -not -exact [lmap row $rows {lindex $row end}] ok]]} {
    puts stderr "records: a record failed or left the band, see [file tail $table]"
    exit 1
}
