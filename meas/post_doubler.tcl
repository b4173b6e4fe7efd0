#------------------------------------------------------------------------------
# post_doubler.tcl  reverse charge and dip of one doubler stage
#------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] meas.tcl]

set record [meas::read_record [file join $env(SIGNOFF_DIR) doubler.dat]]
set times  [meas::times $record]
set vdd    $env(SIGNOFF_VDD)

#---- toggles
# Every edge of PA is a toggle. The first 200 ns let the stage reach its
# steady swing.
set toggles {}
foreach time [meas::crossings $times [meas::column $record v(pa)] [expr {$vdd / 2}]] {
    if {$time > 200e-9} {
        lappend toggles $time
    }
}
if {[llength $toggles] < 10} {
    error "post_doubler: only [llength $toggles] toggles after 200 ns"
}

#---- reverse charge
# Output side: current from the transfer PMOS pair into VOUT. Input side:
# current from VIN into the NMOS pair.
set output [meas::reverse_charge $times [meas::column $record iout] $toggles]
set input  [meas::reverse_charge $times [meas::column $record iin] $toggles]
puts "reverse_p_pct = [dict get $output percent]"
puts "reverse_n_pct = [dict get $input percent]"
puts "reverse_pct = [expr {max([dict get $output percent], [dict get $input percent])}]"
puts "packet_pc = [expr {1e12 * [dict get $output forward]}]"

#---- dip ahead of a packet
set dip [meas::largest_dip $times [meas::column $record v(vout)] [lrange $toggles 0 end-1] 15e-9]
puts "dip_mv = [expr {1e3 * [dict get $dip dip]}]"
