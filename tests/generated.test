#------------------------------------------------------------------------------
# generated.test  committed generated files equal a fresh run
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc same_files {generator folder names} {
    set scratch [makeDirectory generated]
    file delete -force $scratch
    file mkdir $scratch
    exec tclsh $generator $scratch >@ stdout 2>@ stderr
    set differ {}
    foreach name $names {
        set fresh [file join $scratch $name]
        set committed [file join $folder $name]
        if {![file exists $fresh] || ![file exists $committed]} {
            lappend differ "$name missing"
            continue
        }
        set a [open $fresh]; set b [open $committed]
        if {[read $a] ne [read $b]} {
            lappend differ $name
        }
        close $a; close $b
    }
    file delete -force $scratch
    return $differ
}

test generated-1.1 {stress includes match the probe table and cells} -body {
    same_files [file join $root meas stress_include.tcl] [file join $root benches] \
        {stress_probes.inc stress_save.inc}
} -result {}

test generated-1.2 {known-answer records match their generator} -body {
    same_files [file join $cases generate.tcl] $cases \
        [lmap path [glob -directory $cases *.dat] {file tail $path}]
} -result {}

cleanupTests
