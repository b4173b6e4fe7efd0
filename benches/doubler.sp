tobdoublerail doubler stage driven by clkgen and the booster
*------------------------------------------------------------------------------
* doubler.sp  stage 2 toggling every decision, charge through its switches
*------------------------------------------------------------------------------
.include ../cells/clkgen.spice
.include ../cells/booster.spice
.include ../cells/doubler.spice

.param iload = 10u
.param v1 = {2*vdd - 0.4}

*---- supply
vdd    vdd   0     {vdd}

*---- clock, 20 MHz through 100 Ohm
vclk   clks  0     pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
rclk   clks  clk   100

*---- enable and pump request, both held high
ven    ens   0     {vdd}
ren    ens   en    1k
rpump  ens   pump  1k

*---- clock generator with its stage-1 loads
* Each stage-1 plate drives a 16 pF flying capacitor resting near 3.2 V.
xclkgen clk en pump strobe cka1 ckb1 ga1 gb1 pa pb ga gb vdd 0  clkgen
cstrobe strobe 0   50f
vfly   fly   0     3.2
xca1   flya  cka1  sky130_fd_pr__cap_mim_m3_1  w=89.3 l=89.3
xcb1   flyb  ckb1  sky130_fd_pr__cap_mim_m3_1  w=89.3 l=89.3
rfa    flya  fly   50
rfb    flyb  fly   50
cga1   ga1   0     0.3p
cgb1   gb1   0     0.3p

*---- V1, split so the switches are metered alone
* The booster, gate phase complements and level-up stage take vhi, the
* NMOS switches vin through vmin. Each side has a 3 pF reservoir.
vhi    vhis  0     {v1}
rhi    vhis  vhi   10
chi    vhi   0     3p
vin    vins  0     {v1}
rin    vins  vinr  10
cin    vinr  0     3p
vmin   vinr  vin   0

*---- booster and stage under test
xboost pa pb ga gb cka2 ckb2 ga2 gb2 vhi vdd 0  booster
xstage vin dvout vhi vnh cka2 ckb2 ga2 gb2 vhi ddrive 0  doubler

*---- NMOS gate level as in the top cell
xrht   vout  vnh   0  sky130_fd_pr__res_high_po  w=0.35 l=4450
xrhb   vnh   vhi   0  sky130_fd_pr__res_high_po  w=0.35 l=550
xch    vnh   vhi   sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2

*---- output held near 5.5 V
* vmout takes the transfer switches, vmdrv the level-up stage.
vmout  dvout vout  0
vmdrv  ddrive vout 0
cload  vout  0     100p
rhold  vout  vhold 1k
vhold  vhold 0     5.5
iload  vout  0     {iload}

.param vnh = {v1 + 0.11*(5.5 - v1)}

*---- phase A lifted
.ic v(xclkgen.phase_master)={vdd} v(xclkgen.phase_slave)=0
+   v(xclkgen.enable_master)={vdd} v(xclkgen.enable_slave)=0
+   v(vout)=5.5 v(vhi)={v1} v(xstage.fa)=5.5 v(xstage.fb)={v1}
+   v(xstage.gna)={vnh} v(xstage.gnb)={vnh + 0.93*v1}
+   v(xstage.lua)=5.5 v(xstage.luab)={v1} v(xstage.lub)={v1} v(xstage.lubb)=5.5

* Gear integration, because the trapezoidal rule rings from step to step
* in the device capacitance on the metered ports, which reads as reverse
* charge of either sign.
.options method=gear

.control
set num_threads=1
save v(vout) v(clk) v(pa) v(ga2) v(gb2) v(cka2) v(ckb2) v(xstage.pga) v(xstage.pgb)
+    i(vmout) i(vmdrv) i(vmin) v(vin) v(vhi) v(vnh) v(xstage.fa) v(xstage.fb)
+    v(xstage.wa) v(xstage.wb) v(xstage.pwa) v(xstage.pwb) v(xstage.gna) v(xstage.gnb)
+    v(xstage.lua) v(xstage.luab) v(xstage.lub) v(xstage.lubb)
tran 0.2n 1.2u

let iout = i(vmout)
let idrive = -i(vmdrv)
let iin = i(vmin)
set wr_singlescale
set wr_vecnames
wrdata doubler.dat v(vout) v(clk) v(pa) v(ga2) v(gb2) v(cka2) v(ckb2)
+    v(xstage.pga) v(xstage.pgb) iout idrive iin v(vin) v(vhi) v(vnh)
+    v(xstage.fa) v(xstage.fb) v(xstage.wa) v(xstage.wb) v(xstage.pwa) v(xstage.pwb)
+    v(xstage.gna) v(xstage.gnb) v(xstage.lua) v(xstage.luab) v(xstage.lub) v(xstage.lubb)
.endc
.end
