*------------------------------------------------------------------------------
* startup_start.inc  pump and output discharged, latches defined
*------------------------------------------------------------------------------
.ic v(vout)=0 v(xdut.v1)=0 v(xdut.vnh1)=0 v(xdut.vnh2)=0
+   v(xdut.xstage1.fa)=0   v(xdut.xstage1.fb)=0
+   v(xdut.xstage2.fa)=0   v(xdut.xstage2.fb)=0
+   v(xdut.xstage1.gna)=0  v(xdut.xstage1.gnb)=0
+   v(xdut.xstage2.gna)=0  v(xdut.xstage2.gnb)=0
+   v(xdut.xstage1.lua)=0  v(xdut.xstage1.luab)=0
+   v(xdut.xstage1.lub)=0  v(xdut.xstage1.lubb)=0
+   v(xdut.xstage2.lua)=0  v(xdut.xstage2.luab)=0
+   v(xdut.xstage2.lub)=0  v(xdut.xstage2.lubb)=0
+   v(xdut.xcomp.q)=0      v(xdut.xcomp.qb)={vdd}
