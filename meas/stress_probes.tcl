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
    {doubler      xmna   fa    gna   vin   }
    {doubler      xmnb   fb    gnb   vin   }
    {doubler      xmsa1  pwa   vin   fa    }
    {doubler      xmsa2  pwa   fa    vin   }
    {doubler      xmsb1  pwb   vin   fb    }
    {doubler      xmsb2  pwb   fb    vin   }
    {doubler      xmra   gna   gnb   vnh   }
    {doubler      xmrb   gnb   gna   vnh   }
    {doubler      xmpa   fa    pga   vout  }
    {doubler      xmpb   fb    pgb   vout  }
    {doubler      xmwa1  wa    vout  fa    }
    {doubler      xmwa2  wa    fa    vout  }
    {doubler      xmwb1  wb    vout  fb    }
    {doubler      xmwb2  wb    fb    vout  }
    {doubler      xmia1  gab   ga    vphase}
    {doubler      xmia2  gab   ga    vss   }
    {doubler      xmib1  gbb   gb    vphase}
    {doubler      xmib2  gbb   gb    vss   }
    {doubler      xmla1  lua   luab  vdrive}
    {doubler      xmla2  lua   luab  vlo   }
    {doubler      xmla3  luab  lua   vdrive}
    {doubler      xmla4  luab  lua   vlo   }
    {doubler      xmlb1  lub   lubb  vdrive}
    {doubler      xmlb2  lub   lubb  vlo   }
    {doubler      xmlb3  lubb  lub   vdrive}
    {doubler      xmlb4  lubb  lub   vlo   }
    {doubler      xmka1  luab  vin   nab   }
    {doubler      xmka2  nab   ga    vlo   }
    {doubler      xmka3  luab  clamp cab   }
    {doubler      xmka4  cab   vin   sab   }
    {doubler      xmka5  sab   ga    vss   }
    {doubler      xmka6  lua   vin   na    }
    {doubler      xmka7  na    gab   vlo   }
    {doubler      xmka8  lua   clamp ca    }
    {doubler      xmka9  ca    vin   sa    }
    {doubler      xmka10 ta    gab   vss   }
    {doubler      xmka11 ta    ga    sa    }
    {doubler      xmkb1  lubb  vin   nbb   }
    {doubler      xmkb2  nbb   gb    vlo   }
    {doubler      xmkb3  lubb  clamp cbb   }
    {doubler      xmkb4  cbb   vin   sbb   }
    {doubler      xmkb5  sbb   gb    vss   }
    {doubler      xmkb6  lub   vin   nb    }
    {doubler      xmkb7  nb    gbb   vlo   }
    {doubler      xmkb8  lub   clamp cb    }
    {doubler      xmkb9  cb    vin   sb    }
    {doubler      xmkb10 tb    gbb   vss   }
    {doubler      xmkb11 tb    gb    sb    }
    {doubler      xmcr1  clamp clamp vlo   }
    {doubler      xmcr2  clamp clamp sink  }
    {doubler      xmcr3  sink  sink  vss   }
    {doubler      xmda1  pga   lua   vdrive}
    {doubler      xmda2  pga   lua   vlo   }
    {doubler      xmdb1  pgb   lub   vdrive}
    {doubler      xmdb2  pgb   lub   vlo   }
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
# their switched n-wells, NMOS drains and sources under their switched
# p-wells (the source row also covers the well on its deep n-well at VIN),
# and every level-up latch node against both latch rails.
set junction_probes {
    {doubler  xmpa.drain    fa    wa    }
    {doubler  xmpa.source   vout  wa    }
    {doubler  xmpb.drain    fb    wb    }
    {doubler  xmpb.source   vout  wb    }
    {doubler  xmna.drain    pwa   fa    }
    {doubler  xmna.source   pwa   vin   }
    {doubler  xmnb.drain    pwb   fb    }
    {doubler  xmnb.source   pwb   vin   }
    {doubler  xmra.drain    pwb   gna   }
    {doubler  xmrb.drain    pwa   gnb   }
    {doubler  xmra.source   pwb   vnh   }
    {doubler  xmrb.source   pwa   vnh   }
    {doubler  lua.high      lua   vdrive}
    {doubler  lua.low       vlo   lua   }
    {doubler  luab.high     luab  vdrive}
    {doubler  luab.low      vlo   luab  }
    {doubler  lub.high      lub   vdrive}
    {doubler  lub.low       vlo   lub   }
    {doubler  lubb.high     lubb  vdrive}
    {doubler  lubb.low      vlo   lubb  }
}
