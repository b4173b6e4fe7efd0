*------------------------------------------------------------------------------
* tobdoublerail.spice  regulated 5.5 V rail, top cell
*------------------------------------------------------------------------------
.subckt tobdoublerail VDD VSS CLK EN VREF VOUT

*---- clock generator
xclkgen  CLK EN PUMP STROBE CKA1 CKB1 GA1 GB1 PA PB GA GB VDD VSS  clkgen

*---- stage 1, VDD to V1
* 16 pF and 4 pF give Cp = C1 C2 / (C1 + 4 C2) = 2.0 pF, a 45 mV packet
* at fast_hot into 100 pF. The 10 um selectors and 5.5 um well coupling
* balance the drain and source junctions of the switches at fast_hot. The
* pull-down to VSS holds the latches here, so the clamped path is cut to a
* fifth (kclamp 0.2) to keep its load off GA1 and GB1.
xstage1  VDD V1 VSS VNH1 CKA1 CKB1 GA1 GB1 VDD V1 VSS  doubler
+        cside=89.3 cup=6 cupb=6 wn=20 wp=40 wsel=10 cwell=5.5 kclamp=0.2

*---- booster on V1
xbooster PA PB GA GB CKA2 CKB2 GA2 GB2 V1 VDD VSS  booster

*---- stage 2, V1 to VOUT
* The doubler's own sizes, which the stage benches share.
xstage2  V1 VOUT V1 VNH2 CKA2 CKB2 GA2 GB2 V1 VOUT VSS  doubler

*---- V1 reservoir
* Holds V1 while the booster lifts a stage-2 plate and the stage-1
* transfer switches are both open. MIM bottom plates here sit on VSS.
xcv1     V1   VSS  sky130_fd_pr__cap_mim_m3_1  w=38.6 l=38.6

*---- NMOS gate levels
* VNH1 sits 18 % of the way from VDD to V1 and VNH2 11 % of the way from
* V1 to VOUT, about 0.25 V over each stage's VIN in regulation, below the
* NMOS threshold so the off switch stays off. The restorers draw only
* leakage, so VNH2 takes 0.5 uA from VOUT. Its capacitor sits on V1 so
* that VNH2 follows V1 through start-up and never falls below it.
xrh1t    V1   VNH1 VSS  sky130_fd_pr__res_high_po  w=0.35 l=820
xrh1b    VNH1 VDD  VSS  sky130_fd_pr__res_high_po  w=0.35 l=180
xch1     VNH1 VSS  sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2
xrh2t    VOUT VNH2 VSS  sky130_fd_pr__res_high_po  w=0.35 l=4450
xrh2b    VNH2 V1   VSS  sky130_fd_pr__res_high_po  w=0.35 l=550
xch2     VNH2 V1   sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2
cpch2    V1   VSS  {22.2*22.2*12.37e-18 + 4*22.2*40.99e-18}

*---- feedback
xdivider VOUT FB VSS  divider
xcomp    FB VREF STROBE PUMP VDD VSS  comparator

*---- wire loads
cwv1     V1   VSS  30f
cwvout   VOUT VSS  30f
cwfb     FB   VSS  10f
cwvnh1   VNH1 VSS  10f
cwvnh2   VNH2 VSS  10f
cwvref   VREF VSS  10f
cwpump   PUMP VSS  20f

.ends tobdoublerail
