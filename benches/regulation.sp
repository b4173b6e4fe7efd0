tobdoublerail regulation reached from 5.3 V
*------------------------------------------------------------------------------
* regulation.sp  whole rail pumped up from 5.3 V and held
*------------------------------------------------------------------------------
.include ../cells/clkgen.spice
.include ../cells/booster.spice
.include ../cells/doubler.spice
.include ../cells/divider.spice
.include ../cells/comparator.spice
.include ../cells/tobdoublerail.spice

.param iload = 10u

*---- record length
* Without load a toggle comes only every 0.5 to 1.3 us, so the nominal
* record runs 5 us to hold several rest intervals after the first
* microsecond. A mismatch sample gives only the mean output: 3 us after
* the first microsecond hold two toggles at rest intervals up to about
* 1.45 us (1.2 to 1.3 us at fast_hot).
* With load the mean settles in 1 us of about 6 toggles, and the nominal
* record keeps 2 us for the ripple.
.csparam tstop = {iload > 0 ? (MC_MM_SWITCH > 0 ? 2u : 3u) : (MC_MM_SWITCH > 0 ? 4u : 5u)}

*---- stimulus, EN high throughout
.param vdd_start = {vdd} en_start = {vdd} en_end = {vdd} en_time = 1u vref_dc = 1.0
.param clk_pulses = 0
.include rail.inc

*---- start 200 mV low, phase A lifted
* The loop must pump the output up to regulation by itself, so a record
* with a dead pump or a wrong steady state cannot pass. V1 rests at
* V1* = (2 C1 VDD + 2 C2 VOUT)/(C1 + 4 C2) between toggles.
.param vout0 = 5.3
.param v1_0 = {(2*16*vdd + 2*4*vout0)/(16 + 4*4)}
.include rest_state.inc

*---- step control
* A truncation tolerance of 15 takes about a fifth off the CPU time, and
* device bypass another fifth. The nominal records at every corner and
* load gave the same mean, ripple and supply current within the spread of
* one decision, and no toggle without a request.
.options trtol=15 bypass=1

*---- threshold references
* Diode-connected 5 V devices at 100 nA per square, outside the IP, give
* the threshold each conducting switch is held against.
ivtn   0     vtn   4u
xvtn   vtn   vtn   0     0     sky130_fd_pr__nfet_g5v0d10v5  w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
ivtp   vtp   0     4u
xvtp   vtp   vtp   0     0     sky130_fd_pr__pfet_g5v0d10v5  w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set num_threads=1
save v(vout) v(xdut.v1) i(vdd) v(vtn) v(vtp) v(xdut.pa) v(xdut.pump) v(xdut.xclkgen.capture)
+    v(xdut.ga1) v(xdut.gb1) v(xdut.cka1) v(xdut.ckb1)
+    v(xdut.ga2) v(xdut.gb2) v(xdut.cka2) v(xdut.ckb2)
+    v(xdut.xstage1.fa) v(xdut.xstage1.fb) v(xdut.xstage1.pga) v(xdut.xstage1.pgb)
+    v(xdut.xstage1.gna) v(xdut.xstage1.gnb)
+    v(xdut.xstage2.fa) v(xdut.xstage2.fb) v(xdut.xstage2.pga) v(xdut.xstage2.pgb)
+    v(xdut.xstage2.gna) v(xdut.xstage2.gnb)
* Steps are held under 0.5 ns: a longer step across a clock-generator edge
* converged on the wrong state of its phase flop.
tran 1n $&tstop 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata regulation.dat v(vout) v(xdut.v1) i(vdd) v(vtn) v(vtp) v(xdut.pa) v(xdut.pump) v(xdut.xclkgen.capture)
+    v(xdut.ga1) v(xdut.gb1) v(xdut.cka1) v(xdut.ckb1)
+    v(xdut.ga2) v(xdut.gb2) v(xdut.cka2) v(xdut.ckb2)
+    v(xdut.xstage1.fa) v(xdut.xstage1.fb) v(xdut.xstage1.pga) v(xdut.xstage1.pgb)
+    v(xdut.xstage1.gna) v(xdut.xstage1.gnb)
+    v(xdut.xstage2.fa) v(xdut.xstage2.fb) v(xdut.xstage2.pga) v(xdut.xstage2.pgb)
+    v(xdut.xstage2.gna) v(xdut.xstage2.gnb)
.endc
.end
