*------------------------------------------------------------------------------
* pump.spice  sample pump stage and lift for the probe check
*------------------------------------------------------------------------------
.subckt pump VIN VOUT CKA GNA VSS
+ wn=4 wp=8

*---- switches
xmna   fa    GNA  VIN  VIN   sky130_fd_pr__nfet_g5v0d10v5  w={wn}  l=0.5  ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmpa   VOUT  gpa  fa
+      VOUT  sky130_fd_pr__pfet_g5v0d10v5  w={wp}  l=0.5
+      ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
* xmnb fb GNA VIN VIN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

*---- gate drive
xmg    gpa   CKA  VSS  VSS   sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
rg     gpa   VOUT 100k

*---- flying capacitor
xcf    CKA   fa   sky130_fd_pr__cap_mim_m3_1  w=20 l=20

.ends pump

.subckt lift IN OUT VHI VSS

*---- output inverter
xmp    OUT   IN   VHI  VHI   sky130_fd_pr__pfet_g5v0d10v5  w=2  l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn    OUT   IN   VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls CKB down

.ends lift
