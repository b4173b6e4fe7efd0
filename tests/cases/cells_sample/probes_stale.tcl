#------------------------------------------------------------------------------
# probes_stale.tcl  sample probe table with stale rows and paths
#------------------------------------------------------------------------------

set stress_instances {
    pump  {xstage1 xstage3}
    lift  {xstage2}
}

set stress_probes {
    {pump  xmna  fa    vin  gna}
    {pump  xmpa  fa    gpa  vout}
    {pump  xmnb  fb    gna  vin}
    {lift  xmp   out   in   vhi}
    {lift  xmn   out   in   vss}
}
