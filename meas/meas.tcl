#------------------------------------------------------------------------------
# meas.tcl  loads the measurement library
#------------------------------------------------------------------------------

apply {{directory} {
    foreach part {record waveform comparator netlist stress charge switch extremes pump pause} {
        uplevel #0 [list source [file join $directory $part.tcl]]
    }
}} [file dirname [file normalize [info script]]]
