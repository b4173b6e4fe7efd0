*------------------------------------------------------------------------------
* doubler.spice  cross-coupled voltage doubler stage with level-up gates
*------------------------------------------------------------------------------
* Every MIM has its bottom plate (second terminal) on the driven side, and
* its bottom-plate parasitic to VSS from the kit's metal-3 capacitance,
* 12.37 aF/um2 of area and 40.99 aF/um of edge.
* A bench must .ic the level-up latches (lua, lub, luab, lubb) and the NMOS
* gates (gna, gnb) for a defined start.
.subckt doubler VIN VOUT VLO VNH CKA CKB GA GB VSS
+ cside=89.3 cup=9.9 wn=20 wp=40

*---- flying capacitors
xca    fa   CKA  sky130_fd_pr__cap_mim_m3_1  w={cside} l={cside}
xcb    fb   CKB  sky130_fd_pr__cap_mim_m3_1  w={cside} l={cside}
cpa    CKA  VSS  {cside*cside*12.37e-18 + 4*cside*40.99e-18}
cpb    CKB  VSS  {cside*cside*12.37e-18 + 4*cside*40.99e-18}

*---- NMOS charge switches
* Each gate takes the opposite flying node through cna/cnb. Width from a
* 2 ns refill time constant at 1 V of overdrive into the stage-1 capacitor.
xmna   fa   gna  VIN  VIN  sky130_fd_pr__nfet_g5v0d10v5  w={wn}  l=0.5  ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb   fb   gnb  VIN  VIN  sky130_fd_pr__nfet_g5v0d10v5  w={wn}  l=0.5  ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}

*---- NMOS gate coupling
* 0.5 pF against about 40 fF of gate load passes 93 % of the flying swing.
xcna   gna  fb   sky130_fd_pr__cap_mim_m3_1  w=15.6 l=15.6
xcnb   gnb  fa   sky130_fd_pr__cap_mim_m3_1  w=15.6 l=15.6
cpna   fb   VSS  5.6f
cpnb   fa   VSS  5.6f

*---- NMOS gate restore
* Cross-coupled restorers pull the low gate exactly to VNH, which sits a
* little above VIN, so the off switch stays off in every rest state while
* the high gate floats at VNH plus the coupled swing.
xmra   gna  gnb  VNH  VIN  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrb   gnb  gna  VNH  VIN  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

*---- PMOS transfer switches
* Gates from the level-up stage, at VOUT when off and VLO when on.
xmpa   fa   pga  VOUT wa   sky130_fd_pr__pfet_g5v0d10v5  w={wp}  l=0.5  ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb   fb   pgb  VOUT wb   sky130_fd_pr__pfet_g5v0d10v5  w={wp}  l=0.5  ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}

*---- n-well selection
* Each transfer PMOS well follows the higher of its flying node and VOUT.
xmwa1  wa   VOUT fa   wa   sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwa2  wa   fa   VOUT wa   sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwb1  wb   VOUT fb   wb   sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwb2  wb   fb   VOUT wb   sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58

*---- gate phase complements
* GA and GB swing 0 to VIN, so the complements run from VIN.
xmia1  gab  GA   VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmia2  gab  GA   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib1  gbb  GB   VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib2  gbb  GB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

*---- level-up latches
* Latches between VLO and VOUT, flipped through cup from the gate phase
* and its complement. Weak long devices so the coupled step wins.
xcua   lua  GA   sky130_fd_pr__cap_mim_m3_1  w={cup} l={cup}
xcuab  luab gab  sky130_fd_pr__cap_mim_m3_1  w={cup} l={cup}
cpua   GA   VSS  {cup*cup*12.37e-18 + 4*cup*40.99e-18}
cpuab  gab  VSS  {cup*cup*12.37e-18 + 4*cup*40.99e-18}
xmla1  lua  luab VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5  w=0.5  l=1    ad=0.15 as=0.15 pd=1.58 ps=1.58
xmla2  lua  luab VLO  VLO  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=1    ad=0.15 as=0.15 pd=1.58 ps=1.58
xmla3  luab lua  VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5  w=0.5  l=1    ad=0.15 as=0.15 pd=1.58 ps=1.58
xmla4  luab lua  VLO  VLO  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=1    ad=0.15 as=0.15 pd=1.58 ps=1.58

xcub   lub  GB   sky130_fd_pr__cap_mim_m3_1  w={cup} l={cup}
xcubb  lubb gbb  sky130_fd_pr__cap_mim_m3_1  w={cup} l={cup}
cpub   GB   VSS  {cup*cup*12.37e-18 + 4*cup*40.99e-18}
cpubb  gbb  VSS  {cup*cup*12.37e-18 + 4*cup*40.99e-18}
xmlb1  lub  lubb VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5  w=0.5  l=1    ad=0.15 as=0.15 pd=1.58 ps=1.58
xmlb2  lub  lubb VLO  VLO  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=1    ad=0.15 as=0.15 pd=1.58 ps=1.58
xmlb3  lubb lub  VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5  w=0.5  l=1    ad=0.15 as=0.15 pd=1.58 ps=1.58
xmlb4  lubb lub  VLO  VLO  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=1    ad=0.15 as=0.15 pd=1.58 ps=1.58

*---- transfer gate drivers
* GA high leaves luab low, so one inverter puts pga at VLO. Sized for a
* 1 ns edge into the transfer PMOS gate.
xmda1  bua  luab VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmda2  bua  luab VLO  VLO  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmda3  pga  bua  VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5  w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58
xmda4  pga  bua  VLO  VLO  sky130_fd_pr__nfet_g5v0d10v5  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58

xmdb1  bub  lubb VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdb2  bub  lubb VLO  VLO  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdb3  pgb  bub  VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5  w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdb4  pgb  bub  VLO  VLO  sky130_fd_pr__nfet_g5v0d10v5  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends doubler
