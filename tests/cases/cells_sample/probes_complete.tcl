#------------------------------------------------------------------------------
# probes_complete.tcl  sample probe table covering every device
#------------------------------------------------------------------------------

set stress_instances {
    pump  {xstage1 xstage2}
    lift  {xdrive.xlift}
}

set stress_probes {
    {pump  xmna  fa    gna  vin}
    {pump  xmpa  vout  gpa  fa}
    {lift  xmp   out   in   vhi}
    {lift  xmn   out   in   vss}
}
