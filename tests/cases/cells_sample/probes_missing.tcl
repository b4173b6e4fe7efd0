#------------------------------------------------------------------------------
# probes_missing.tcl  sample probe table lacking a row and a cell
#------------------------------------------------------------------------------

set stress_instances {
    pump  {xstage1 xstage2}
}

set stress_probes {
    {pump  xmna  fa    gna  vin}
    {lift  xmp   out   in   vhi}
    {lift  xmn   out   in   vss}
}
