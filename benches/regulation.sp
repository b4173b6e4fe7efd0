tobdoublerail regulation from a record started near regulation
*------------------------------------------------------------------------------
* regulation.sp  whole rail held at 5.5 V for 4 us
*------------------------------------------------------------------------------
.include ../cells/clkgen.spice
.include ../cells/booster.spice
.include ../cells/doubler.spice
.include ../cells/divider.spice
.include ../cells/comparator.spice
.include ../cells/tobdoublerail.spice

.param iload = 10u

*---- supply
vdd    vdd   0     {vdd}

*---- clock, 20 MHz through 100 Ohm
vclk   clks  0     pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
rclk   clks  clk   100

*---- enable, held high
ven    ens   0     {vdd}
ren    ens   en    1k

*---- reference, 1.000 V through 10 kOhm
vref   refs  0     1.0
rref   refs  vref  10k
cref   vref  0     1p

*---- device under test
xdut   vdd 0 clk en vref vout  tobdoublerail

*---- load
cload  vout  0     100p
iload  vout  0     {iload}

*---- threshold references
* Diode-connected 5 V devices at 100 nA per square, outside the IP, give
* the threshold each conducting switch is held against.
ivtn   0     vtn   4u
xvtn   vtn   vtn   0     0     sky130_fd_pr__nfet_g5v0d10v5  w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
ivtp   vtp   0     4u
xvtp   vtp   vtp   0     0     sky130_fd_pr__pfet_g5v0d10v5  w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

*---- start in regulation, phase A lifted
.include regulation_start.inc

.control
set num_threads=1
save v(vout) v(xdut.v1) i(vdd) v(vtn) v(vtp) v(xdut.pa)
+    v(xdut.ga1) v(xdut.gb1) v(xdut.cka1) v(xdut.ckb1)
+    v(xdut.ga2) v(xdut.gb2) v(xdut.cka2) v(xdut.ckb2)
+    v(xdut.xstage1.fa) v(xdut.xstage1.fb) v(xdut.xstage1.pga) v(xdut.xstage1.pgb)
+    v(xdut.xstage1.gna) v(xdut.xstage1.gnb)
+    v(xdut.xstage2.fa) v(xdut.xstage2.fb) v(xdut.xstage2.pga) v(xdut.xstage2.pgb)
+    v(xdut.xstage2.gna) v(xdut.xstage2.gnb)
tran 1n 4u

set wr_singlescale
set wr_vecnames
wrdata regulation.dat v(vout) v(xdut.v1) i(vdd) v(vtn) v(vtp) v(xdut.pa)
+    v(xdut.ga1) v(xdut.gb1) v(xdut.cka1) v(xdut.ckb1)
+    v(xdut.ga2) v(xdut.gb2) v(xdut.cka2) v(xdut.ckb2)
+    v(xdut.xstage1.fa) v(xdut.xstage1.fb) v(xdut.xstage1.pga) v(xdut.xstage1.pgb)
+    v(xdut.xstage1.gna) v(xdut.xstage1.gnb)
+    v(xdut.xstage2.fa) v(xdut.xstage2.fb) v(xdut.xstage2.pga) v(xdut.xstage2.pgb)
+    v(xdut.xstage2.gna) v(xdut.xstage2.gnb)
.endc
.end
