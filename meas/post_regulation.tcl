#------------------------------------------------------------------------------
# post_regulation.tcl  figures of the regulation record
#------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] meas.tcl]

set record [meas::read_record [file join $env(SIGNOFF_DIR) regulation.dat]]
set times  [meas::times $record]
set vdd    $env(SIGNOFF_VDD)
set iload  [meas::number $env(SIGNOFF_ILOAD)]

proc column {name} {
    return [meas::column $::record $name]
}

#---- window
# The record starts 200 mV low. The first microsecond, in which the loop
# pumps up to regulation, is left out of every figure.
set from 1e-6
set to   [lindex $times end]
if {$to < 2e-6} {
    error "post_regulation: the record stops at $to s, short of 2 us"
}

#---- toggles
# A toggle is any edge of the stage-1 plate phase PA. Without load the
# dividers drain about 21 mV a microsecond against packets of 10 to 30 mV,
# so a window of 3 or 4 us holds two to nine toggles. The row
# regulation_toggles holds it to two, one whole rest interval, because
# fewer would leave the figures standing on a pump that never ran. Such a
# record still prints its output figures, which a rail that has lost
# regulation fails by value, and leaves out those that need whole toggle
# intervals, whose rows then read not measured.
set toggles {}
foreach time [meas::crossings $times [column v(xdut.pa)] [expr {$vdd / 2}]] {
    if {$time > $from && $time < $to - 25e-9} {
        lappend toggles $time
    }
}
puts "toggles = [llength $toggles]"

# Toggles on consecutive decisions, 25 ns apart. A record with fewer than
# two toggles has no interval and prints 0.
puts "back_to_back = [meas::back_to_back $toggles $from $to 25e-9]"

set pumped [expr {[llength $toggles] >= 2}]
if {!$pumped} {
    puts [format "note: %d toggles from %g s to %g s, fewer than the 2 that the\
          supply, packet and switch figures need" [llength $toggles] $from $to]
}

#---- requests
# The phase may move only on a pump request. A toggle with PUMP low over
# the whole nanosecond before its capture edge means the phase flop changed
# state by itself, and no figure of the record holds. A decision that comes
# after the capture edge, or races it within that nanosecond, leaves the
# previous one on PUMP for that toggle; those are counted.
set capture [column v(xdut.xclkgen.capture)]
set unrequested [meas::unrequested $times [column v(xdut.pa)] [column v(xdut.pump)] $capture [expr {$vdd / 2}]]
puts "unrequested_toggles = [llength $unrequested]"
if {[llength $unrequested] > 0} {
    error "post_regulation: toggles without a pump request at [join $unrequested {, }] s"
}
set late [meas::late_requests $times [column v(xdut.pa)] [column v(xdut.pump)] $capture [expr {$vdd / 2}]]
puts "late_decisions = [llength $late]"

#---- output
set vout [column v(vout)]
set vout_v    [meas::mean $times $vout $from $to]
set ripple_mv [expr {1e3 * [meas::ripple $times $vout $from $to]}]
set v1_v      [meas::mean $times [column v(xdut.v1)] $from $to]
puts "vout_v = $vout_v"
puts "ripple_mv = $ripple_mv"
puts "v1_v = $v1_v"

#---- figures over whole toggle intervals
if {!$pumped} {
    exit 0
}

#---- supply
# Averaged from the first to the last toggle of the window, over whole toggle
# intervals, so a packet is never half counted.
set first [lindex $toggles 0]
set last  [lindex $toggles end]
set idd_ua [expr {-1e6 * [meas::mean $times [column i(vdd)] $first $last]}]
set efficiency_pct [expr {100.0 * $vout_v * $iload / ($vdd * $idd_ua * 1e-6)}]

puts "idd_ua = $idd_ua"
puts "efficiency_pct = $efficiency_pct"

#---- packets
# The step is taken 20 ns after each toggle, once the stage-2 transfer has
# settled.
set steps [meas::steps_at $times $vout $toggles 20e-9]
puts "packet_mv = [expr {1e3 * [tcl::mathop::+ {*}$steps] / [llength $steps]}]"
puts "packet_max_mv = [expr {1e3 * [tcl::mathfunc::max {*}$steps]}]"

#---- switch drive
# Least |Vgs| of each transfer switch while its phase holds it on, 3 ns of
# gate movement left out at each edge, against the bench's threshold
# references.
set vth_n_v [meas::mean $times [column v(vtn)] $from $to]
set vth_p_v [expr {-[meas::mean $times [column v(vtp)] $from $to]}]
set vin [dict create 1 [lrepeat [llength $times] $vdd] 2 [column v(xdut.v1)]]
set half [dict create 1 [expr {$vdd / 2}] 2 [expr {$v1_v / 2}]]

set overdrive_min_v {}
foreach stage {1 2} {
    set path xdut.xstage$stage
    set threshold [dict get $half $stage]
    foreach side {a b} other {b a} {
        set pmos [lmap f [column v($path.f$side)] g [column v($path.pg$side)] {expr {$f - $g}}]
        set nmos [lmap g [column v($path.gn$side)] s [dict get $vin $stage] {expr {$g - $s}}]
        set gate_phase  [column v(xdut.g$side$stage)]
        set plate_phase [column v(xdut.ck$other$stage)]
        dict set least s${stage}p$side [dict get [meas::least_while $times $pmos $gate_phase $threshold 3e-9] value]
        dict set least s${stage}n$side [dict get [meas::least_while $times $nmos $plate_phase $threshold 3e-9] value]
    }
    foreach kind {p n} vth [list $vth_p_v $vth_n_v] {
        set value [expr {min([dict get $least s${stage}${kind}a], [dict get $least s${stage}${kind}b])}]
        puts "vgs_s$stage${kind}_v = $value"
        lappend overdrive_min_v [expr {$value - $vth}]
    }
}
puts "vth_n_v = $vth_n_v"
puts "vth_p_v = $vth_p_v"
puts "overdrive_min_v = [tcl::mathfunc::min {*}$overdrive_min_v]"
