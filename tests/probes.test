#------------------------------------------------------------------------------
# probes.test  every 5 V device has a stress probe
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set sample [file join $cases cells_sample]
set netlist [meas::read_netlist [lsort [glob -directory $sample *.spice]]]

proc sample_table {name} {
    global sample
    return [meas::load_probe_table [file join $sample $name]]
}

#---- netlist reading

test probes-1.1 {cells, ports and parameters} -body {
    list [dict keys $netlist] [dict get $netlist pump ports] [dict get $netlist sample_top ports]
} -result {{pump lift driver sample_top} {vin vout cka gna vss} {vdd vout clk vss}}

test probes-1.2 {continuation lines join and comment lines drop} -body {
    list [dict keys [dict get $netlist pump devices]] [dict get $netlist pump devices xmpa]
} -result {{xmna xmpa xmg xcf} {nodes {vout gpa fa vout} model sky130_fd_pr__pfet_g5v0d10v5 parameters {w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}}}}

test probes-1.3 {an inline comment drops} -body {
    dict get $netlist lift devices xmn
} -result {nodes {out in vss vss} model sky130_fd_pr__nfet_g5v0d10v5 parameters {w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58}}

test probes-1.4 {an instance with parameters} -body {
    dict get $netlist sample_top devices xstage2
} -result {nodes {v1 vout ck2 g2 vss} model pump parameters wn=8}

#---- probe table check

test probes-2.1 {a complete table passes} -body {
    meas::check_probe_table $netlist [sample_table probes_complete.tcl] sample_top
} -result {}

test probes-2.2 {a missing row and a missing cell are reported} -body {
    join [meas::check_probe_table $netlist [sample_table probes_missing.tcl] sample_top] \n
} -result {pump xmpa (sky130_fd_pr__pfet_g5v0d10v5) has no stress probe
cell lift has 5 V devices and no stress_instances entry}

test probes-2.3 {stale rows and paths are reported} -body {
    join [meas::check_probe_table $netlist [sample_table probes_stale.tcl] sample_top] \n
} -result {row {pump xmna fa vin gna} has drain gate source fa vin gna, the netlist has fa gna vin
row {pump xmnb fb gna vin} names no 5 V device
stress_instances path xstage3: cell_at: no instance xstage3 in cell sample_top (path xstage3)
stress_instances path xstage2 is a pump, not a lift}

test probes-2.4 {a table that sets only one list fails} -body {
    set file [makeFile {set stress_probes {}} half_table.tcl]
    meas::load_probe_table $file
} -cleanup {
    removeFile half_table.tcl
} -returnCodes error -match glob -result {load_probe_table: */half_table.tcl does not set stress_instances}

test probes-2.5 {a row with a comment inside the braces fails} -body {
    set file [makeFile {
        set stress_instances {pump {xstage1}}
        set stress_probes {
            {pump xmna fa gna vin}   ;# switch
        }
    } commented_table.tcl]
    meas::load_probe_table $file
} -cleanup {
    removeFile commented_table.tcl
} -returnCodes error -match glob -result {load_probe_table: stress_probes row 2 in */commented_table.tcl is {;#}, not {cell device drain gate source}}

#---- expansion

test probes-3.1 {probes get full node names through the ports} -body {
    lrange [meas::expand_probes [sample_table probes_complete.tcl] $netlist sample_top] 0 5
} -result {{xstage1.xmna.vgs g1 vdd} {xstage1.xmna.vgd g1 xstage1.fa} {xstage1.xmna.vds xstage1.fa vdd} {xstage2.xmna.vgs g2 v1} {xstage2.xmna.vgd g2 xstage2.fa} {xstage2.xmna.vds xstage2.fa v1}}

test probes-3.2 {a prefix goes ahead of every internal node} -body {
    lrange [meas::expand_probes [sample_table probes_complete.tcl] $netlist sample_top xdut] 3 5
} -result {{xstage2.xmna.vgs xdut.g2 xdut.v1} {xstage2.xmna.vgd xdut.g2 xdut.xstage2.fa} {xstage2.xmna.vds xdut.xstage2.fa xdut.v1}}

test probes-3.3 {three probes per row and instance} -body {
    llength [meas::expand_probes [sample_table probes_complete.tcl] $netlist sample_top]
} -result 18

test probes-3.4 {nodes of a nested instance resolve through two levels} -body {
    lrange [meas::expand_probes [sample_table probes_complete.tcl] $netlist sample_top xdut] end-2 end
} -result {{xdrive.xlift.xmn.vgs clk vss} {xdrive.xlift.xmn.vgd clk xdut.xdrive.ckn} {xdrive.xlift.xmn.vds xdut.xdrive.ckn vss}}

#---- the cells of this project

# Fails, listing each 5 V device without a probe, until meas/stress_probes.tcl
# covers every one.
test probes-4.1 {every 5 V device in cells/ has a stress probe} -body {
    set files [lsort [glob -nocomplain -directory [file join $root cells] *.spice]]
    if {[llength $files] == 0} {
        return "no cell files in cells/"
    }
    set netlist [meas::read_netlist $files]
    set path [file join $root meas stress_probes.tcl]
    if {[file isfile $path]} {
        set problems [meas::check_probe_table $netlist [meas::load_probe_table $path] tobdoublerail]
    } else {
        set problems [linsert [meas::check_probe_table $netlist {instances {} probes {}}] 0 \
                          "no probe table meas/stress_probes.tcl"]
    }
    join $problems \n
} -result {}

cleanupTests
