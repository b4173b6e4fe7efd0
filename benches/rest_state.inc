*------------------------------------------------------------------------------
* rest_state.inc  resting pump state with phase A lifted
*------------------------------------------------------------------------------
* The deck sets vout0, v1_0 and en_start before this include. Every state
* that a cell header asks for is set here, consistent with phase A lifted,
* EN at en_start and the last decision PUMP = 0.

*---- NMOS gate levels
* The off gate rests at VNH and the on gate at VNH plus 93 % of the rise
* of the opposite flying node. After its transfer that node has shared its
* charge with the stage output, so it rests at the output, one stage step
* (VOUT - VIN) above its refilled level, not the plate swing above it.
.param vnh1_0 = {vdd + 0.18*(v1_0 - vdd)}
.param vnh2_0 = {v1_0 + 0.11*(vout0 - v1_0)}

*---- pump
.ic v(vout)={vout0}              v(xdut.v1)={v1_0}
+   v(xdut.xstage1.fa)={v1_0}    v(xdut.xstage1.fb)={vdd}
+   v(xdut.xstage2.fa)={vout0}   v(xdut.xstage2.fb)={v1_0}
+   v(xdut.xstage1.gna)={vnh1_0} v(xdut.xstage1.gnb)={vnh1_0 + 0.93*(v1_0 - vdd)}
+   v(xdut.xstage2.gna)={vnh2_0} v(xdut.xstage2.gnb)={vnh2_0 + 0.93*(vout0 - v1_0)}
+   v(xdut.xstage1.lua)={v1_0}   v(xdut.xstage1.luab)=0
+   v(xdut.xstage1.lub)=0        v(xdut.xstage1.lubb)={v1_0}
+   v(xdut.xstage2.lua)={vout0}  v(xdut.xstage2.luab)={v1_0}
+   v(xdut.xstage2.lub)={v1_0}   v(xdut.xstage2.lubb)={vout0}
+   v(xdut.xstage1.pwa)={vdd}    v(xdut.xstage1.pwb)={vdd}
+   v(xdut.xstage2.pwa)={v1_0}   v(xdut.xstage2.pwb)={v1_0}

*---- comparator and clock generator
+   v(xdut.xcomp.q)=0                   v(xdut.xcomp.qb)={vdd}
+   v(xdut.xclkgen.phase_master)={vdd}  v(xdut.xclkgen.phase_slave)=0
+   v(xdut.xclkgen.phase)={vdd}         v(xdut.xclkgen.phase_b)=0
+   v(xdut.xclkgen.enable_master)={vdd - en_start}
+   v(xdut.xclkgen.enable_slave)={en_start}
+   v(xdut.xclkgen.ens)={en_start}      v(xdut.xclkgen.ens_b)={vdd - en_start}
