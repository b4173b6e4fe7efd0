tobdoublerail restart of enable with the output at 3 V
*------------------------------------------------------------------------------
* restart.sp  enable at 0.5 us from a rail decayed to 3 V, stress maxima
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

*---- enable, rising at 0.5 us
ven    ens   0     pulse(0 {vdd} 0.5u 1n 1n 1 2)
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

*---- rail decayed to 3 V with phase A held
* V1 and the flying nodes keep the charge they held when EN fell, so the
* lifted nodes sit on their outputs and the resting nodes on their inputs.
.param vout0 = 3.0
.param v1held = 2.6
.ic v(vout)={vout0} v(xdut.v1)={v1held}
+   v(xdut.xstage1.fa)={v1held} v(xdut.xstage1.fb)={vdd}
+   v(xdut.xstage2.fa)={vout0}  v(xdut.xstage2.fb)={v1held}
+   v(xdut.xstage1.lua)={v1held} v(xdut.xstage1.luab)=0
+   v(xdut.xstage1.lub)=0        v(xdut.xstage1.lubb)={v1held}
+   v(xdut.xstage2.lua)={vout0}  v(xdut.xstage2.luab)={v1held}
+   v(xdut.xstage2.lub)={v1held} v(xdut.xstage2.lubb)={vout0}
+   v(xdut.xcomp.q)=0            v(xdut.xcomp.qb)={vdd}

.control
set num_threads=1
save v(vout) v(en) v(xdut.fb) v(vref)
.include stress_save.inc
tran 1n 10u

set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout) v(en) v(xdut.fb) v(vref)
.include stress_probes.inc
.endc
.end
