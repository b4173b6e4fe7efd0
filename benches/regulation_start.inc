*------------------------------------------------------------------------------
* regulation_start.inc  resting state near regulation, phase A lifted
*------------------------------------------------------------------------------
*---- resting levels
* V1 rests at V1* = (2 C1 VDD + 2 C2 VOUT)/(C1 + 4 C2) between toggles.
* The NMOS gates start at VNH, the on side lifted by 93 % of the swing.
.param vout0 = 5.5
.param v1star = {(2*16*vdd + 2*4*vout0)/(16 + 4*4)}
.param vnh1 = {vdd + 0.18*(v1star - vdd)}
.param vnh2 = {v1star + 0.11*(vout0 - v1star)}

*---- node voltages
.ic v(vout)=5.5 v(xdut.v1)={v1star}
+   v(xdut.xstage1.fa)={v1star} v(xdut.xstage1.fb)={vdd}
+   v(xdut.xstage2.fa)=5.5      v(xdut.xstage2.fb)={v1star}
+   v(xdut.xstage1.gna)={vnh1}  v(xdut.xstage1.gnb)={vnh1 + 0.93*vdd}
+   v(xdut.xstage2.gna)={vnh2}  v(xdut.xstage2.gnb)={vnh2 + 0.93*v1star}
+   v(xdut.xstage1.lua)={v1star} v(xdut.xstage1.luab)=0
+   v(xdut.xstage1.lub)=0        v(xdut.xstage1.lubb)={v1star}
+   v(xdut.xstage2.lua)=5.5      v(xdut.xstage2.luab)={v1star}
+   v(xdut.xstage2.lub)={v1star} v(xdut.xstage2.lubb)=5.5
+   v(xdut.xcomp.q)=0            v(xdut.xcomp.qb)={vdd}

+   v(xdut.xclkgen.phase)={vdd}  v(xdut.xclkgen.phase_b)=0    v(xdut.xclkgen.phase_slave)=0
+   v(xdut.xclkgen.ens)={vdd}    v(xdut.xclkgen.ens_b)=0      v(xdut.xclkgen.enable_slave)={vdd}
