#------------------------------------------------------------------------------
# stress_probes.tcl  stress and junction probes of every 5 V device
#------------------------------------------------------------------------------
# Rows are cell, device, drain, gate, source in the cell's own node names.
# A test fails when a 5 V device in cells/ has no row here.

#---- instances in the top cell
set stress_instances {
    doubler      {xstage1 xstage2}
    booster_lift {xbooster.xplata xbooster.xplatb xbooster.xgatea xbooster.xgateb}
}

#---- gate and drain stress
set stress_probes {
    {doubler      xmna   fa    gna   vin  }
    {doubler      xmnb   fb    gnb   vin  }
    {doubler      xmra   gna   gnb   vnh  }
    {doubler      xmrb   gnb   gna   vnh  }
    {doubler      xmpa   fa    pga   vout }
    {doubler      xmpb   fb    pgb   vout }
    {doubler      xmwa1  wa    vout  fa   }
    {doubler      xmwa2  wa    fa    vout }
    {doubler      xmwb1  wb    vout  fb   }
    {doubler      xmwb2  wb    fb    vout }
    {doubler      xmia1  gab   ga    vin  }
    {doubler      xmia2  gab   ga    vss  }
    {doubler      xmib1  gbb   gb    vin  }
    {doubler      xmib2  gbb   gb    vss  }
    {doubler      xmla1  lua   luab  vout }
    {doubler      xmla2  lua   luab  vlo  }
    {doubler      xmla3  luab  lua   vout }
    {doubler      xmla4  luab  lua   vlo  }
    {doubler      xmlb1  lub   lubb  vout }
    {doubler      xmlb2  lub   lubb  vlo  }
    {doubler      xmlb3  lubb  lub   vout }
    {doubler      xmlb4  lubb  lub   vlo  }
    {doubler      xmda1  bua   luab  vout }
    {doubler      xmda2  bua   luab  vlo  }
    {doubler      xmda3  pga   bua   vout }
    {doubler      xmda4  pga   bua   vlo  }
    {doubler      xmdb1  bub   lubb  vout }
    {doubler      xmdb2  bub   lubb  vlo  }
    {doubler      xmdb3  pgb   bub   vout }
    {doubler      xmdb4  pgb   bub   vlo  }
    {booster_lift xmi1   inb   in    vdd  }
    {booster_lift xmi2   inb   in    vss  }
    {booster_lift xmi3   ind   inb   vdd  }
    {booster_lift xmi4   ind   inb   vss  }
    {booster_lift xmi5   indb  ind   vdd  }
    {booster_lift xmi6   indb  ind   vss  }
    {booster_lift xms1   ls    ind   vss  }
    {booster_lift xms2   lsb   indb  vss  }
    {booster_lift xms3   ls    lsb   vhi  }
    {booster_lift xms4   lsb   ls    vhi  }
    {booster_lift xmh1   sh    ls    vhi  }
    {booster_lift xmh2   sh    ls    vss  }
    {booster_lift xmp1   pg    sh    vhi  }
    {booster_lift xmp2   pg    ngb   vhi  }
    {booster_lift xmp3   pg    sh    pn   }
    {booster_lift xmp4   pn    ngb   vss  }
    {booster_lift xmn1   nn    sh    vhi  }
    {booster_lift xmn2   ng    pgb   nn   }
    {booster_lift xmn3   ng    sh    vss  }
    {booster_lift xmn4   ng    pgb   vss  }
    {booster_lift xmf1   ngb   ng    vhi  }
    {booster_lift xmf2   ngb   ng    vss  }
    {booster_lift xmf3   pgb   pg    vhi  }
    {booster_lift xmf4   pgb   pg    vss  }
    {booster_lift xmo1   out   pg    vhi  }
    {booster_lift xmo2   out   ng    vss  }
}

#---- switch junctions
# Rows are cell, name, anode, cathode. Transfer PMOS drains and sources on
# their switched wells, NMOS wells (on VIN) on their drains and sources.
set junction_probes {
    {doubler  xmpa.drain    fa   wa}
    {doubler  xmpa.source   vout wa}
    {doubler  xmpb.drain    fb   wb}
    {doubler  xmpb.source   vout wb}
    {doubler  xmna.drain    vin  fa}
    {doubler  xmnb.drain    vin  fb}
    {doubler  xmra.drain    vin  gna}
    {doubler  xmrb.drain    vin  gnb}
    {doubler  xmra.source   vin  vnh}
}
