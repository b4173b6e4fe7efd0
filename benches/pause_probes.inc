*------------------------------------------------------------------------------
* pause_probes.inc  pump nodes recorded through a pause
*------------------------------------------------------------------------------
set probes = ( v(vout) v(en) v(clk) v(xdut.v1) v(xdut.vnh1) v(xdut.vnh2)
+   v(xdut.pa) v(xdut.pump) v(xdut.cka2) v(xdut.ckb2) v(xdut.ga2) v(xdut.gb2)
+   v(xdut.xclkgen.phase) v(xdut.xclkgen.ens) v(xdut.xcomp.q) v(xdut.xcomp.qb)
+   v(xdut.xstage1.fa)   v(xdut.xstage1.fb)   v(xdut.xstage1.gna)  v(xdut.xstage1.gnb)
+   v(xdut.xstage1.pwa)  v(xdut.xstage1.pwb)  v(xdut.xstage1.wa)   v(xdut.xstage1.wb)
+   v(xdut.xstage1.lua)  v(xdut.xstage1.luab) v(xdut.xstage1.lub)  v(xdut.xstage1.lubb)
+   v(xdut.xstage1.pga)  v(xdut.xstage1.pgb)
+   v(xdut.xstage2.fa)   v(xdut.xstage2.fb)   v(xdut.xstage2.gna)  v(xdut.xstage2.gnb)
+   v(xdut.xstage2.pwa)  v(xdut.xstage2.pwb)  v(xdut.xstage2.wa)   v(xdut.xstage2.wb)
+   v(xdut.xstage2.lua)  v(xdut.xstage2.luab) v(xdut.xstage2.lub)  v(xdut.xstage2.lubb)
+   v(xdut.xstage2.pga)  v(xdut.xstage2.pgb)  v(xdut.xstage2.clamp) )
