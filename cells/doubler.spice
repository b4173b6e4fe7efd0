*------------------------------------------------------------------------------
* doubler.spice  cross-coupled voltage doubler stage with level-up gates
*------------------------------------------------------------------------------
* Every MIM has its bottom plate (second terminal) on the driven side, and
* its bottom-plate parasitic to VSS from the kit's metal-3 capacitance,
* 12.37 aF/um2 of area and 40.99 aF/um of edge.
* VPHASE must be tied to VIN and VDRIVE to VOUT. They are separate ports so
* that a bench can meter the switches apart from the gate drive.
* A bench must .ic the level-up latches (lua, lub, luab, lubb), the NMOS
* gates (gna, gnb) and the NMOS p-wells (pwa, pwb) for a defined start.
.subckt doubler VIN VOUT VLO VNH CKA CKB GA GB VPHASE VDRIVE VSS
+ cside=44.6 cup=5 cupb=3 wn=10 wp=48 wsel=4 cwell=2 kclamp=1

*---- stage-2 sizes
* The defaults are the second stage's, which the top cell and the stage
* benches take as they stand, so that every stage-2 bench simulates the
* sizes of the top cell. A quarter of stage 1 in capacitance and half in
* NMOS width. The 48 um PMOS and the booster's 96 um plate driver end a
* transfer 22.6 ns after the CLK edge at slow_cold, before the next strobe.
* The complement latch node carries less load than the kicked one, so it
* takes the smaller coupling (cupb 3 against cup 5) to keep both kicks
* inside the latch span while their sum still flips it. A 2 um well
* coupling holds its switch junctions under 0.3 V in steady state.

*---- flying capacitors
xca    fa   CKA  sky130_fd_pr__cap_mim_m3_1  w={cside} l={cside}
xcb    fb   CKB  sky130_fd_pr__cap_mim_m3_1  w={cside} l={cside}
cpa    CKA  VSS  {cside*cside*12.37e-18 + 4*cside*40.99e-18}
cpb    CKB  VSS  {cside*cside*12.37e-18 + 4*cside*40.99e-18}

*---- NMOS charge switches
* Each gate takes the opposite flying node through cna/cnb. Stage-1 width
* for a refill time constant of about 3 ns into 16 pF: 184 Ohm at the
* 1.8 V of gate drive that regulation leaves at slow_cold. Each switch
* sits in its own isolated p-well (pwa, pwb) over a deep n-well on VIN.
xmna   fa   gna  VIN  pwa  sky130_fd_pr__nfet_g5v0d10v5  w={wn}  l=0.5  ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb   fb   gnb  VIN  pwb  sky130_fd_pr__nfet_g5v0d10v5  w={wn}  l=0.5  ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}

*---- p-well selection
* Each p-well follows the lower of VIN and its flying node. A plate falls
* one step before the opposite plate bootstraps this switch, and while the
* stage output is low the node then runs far below VIN. The selected well
* keeps the drain junction off and leaves the refill to the channel.
xmsa1  pwa  VIN  fa   pwa  sky130_fd_pr__nfet_g5v0d10v5  w={wsel} l=0.5  ad={wsel*0.29} as={wsel*0.29} pd={2*wsel+0.58} ps={2*wsel+0.58}
xmsa2  pwa  fa   VIN  pwa  sky130_fd_pr__nfet_g5v0d10v5  w={wsel} l=0.5  ad={wsel*0.29} as={wsel*0.29} pd={2*wsel+0.58} ps={2*wsel+0.58}
xmsb1  pwb  VIN  fb   pwb  sky130_fd_pr__nfet_g5v0d10v5  w={wsel} l=0.5  ad={wsel*0.29} as={wsel*0.29} pd={2*wsel+0.58} ps={2*wsel+0.58}
xmsb2  pwb  fb   VIN  pwb  sky130_fd_pr__nfet_g5v0d10v5  w={wsel} l=0.5  ad={wsel*0.29} as={wsel*0.29} pd={2*wsel+0.58} ps={2*wsel+0.58}

* Well to deep n-well junction of the switch, its selectors and one
* restorer, from the kit's 0.38 fF/um2 and 0.37 fF/um at zero bias.
cpwa   pwa  VIN  {(2.5*wn + 5*wsel + 2)*0.38f + (2*wn + 4*wsel + 8)*0.37f}
cpwb   pwb  VIN  {(2.5*wn + 5*wsel + 2)*0.38f + (2*wn + 4*wsel + 8)*0.37f}

*---- p-well coupling
* Each well is also coupled to its own flying node. The selectors conduct
* only a threshold past the crossing, and a 0.2 ns plate edge outruns
* them, so the coupling carries the well through a falling edge. On a
* rising edge the same coupling lifts the well over VIN until the selector
* to VIN turns on, so cwell trades the drain junction against the source.
xcwa   pwa  fa   sky130_fd_pr__cap_mim_m3_1  w={cwell} l={cwell}
xcwb   pwb  fb   sky130_fd_pr__cap_mim_m3_1  w={cwell} l={cwell}
cpwca  fa   VSS  {cwell*cwell*12.37e-18 + 4*cwell*40.99e-18}
cpwcb  fb   VSS  {cwell*cwell*12.37e-18 + 4*cwell*40.99e-18}

*---- NMOS gate coupling
* 0.5 pF against about 40 fF of gate load passes 93 % of the flying swing.
xcna   gna  fb   sky130_fd_pr__cap_mim_m3_1  w=15.6 l=15.6
xcnb   gnb  fa   sky130_fd_pr__cap_mim_m3_1  w=15.6 l=15.6
cpna   fb   VSS  5.6f
cpnb   fa   VSS  5.6f

*---- NMOS gate restore
* Cross-coupled restorers pull the low gate exactly to VNH, which sits a
* little above VIN, so the off switch stays off in every rest state while
* the high gate floats at VNH plus the coupled swing. Each gate follows the
* opposite flying node, so its restorer shares that node's p-well.
xmra   gna  gnb  VNH  pwb  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrb   gnb  gna  VNH  pwa  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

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
xmia1  gab  GA   VPHASE VPHASE sky130_fd_pr__pfet_g5v0d10v5  w=6  l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmia2  gab  GA   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=3    l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xmib1  gbb  GB   VPHASE VPHASE sky130_fd_pr__pfet_g5v0d10v5  w=6  l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmib2  gbb  GB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=3    l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58

*---- level-up latches
* Latches between VLO and VOUT, kicked through cup by the gate phase and
* through cupb by its complement, and pulled down by both. The complement
* node has no driver load, so it takes the smaller coupling in stage 2 to
* keep its kick inside the latch span. Weak long latch NMOS so that the
* pull-downs win.
xcua   lua  GA   sky130_fd_pr__cap_mim_m3_1  w={cup} l={cup}
xcuab  luab gab  sky130_fd_pr__cap_mim_m3_1  w={cupb} l={cupb}
cpua   GA   VSS  {cup*cup*12.37e-18 + 4*cup*40.99e-18}
cpuab  gab  VSS  {cupb*cupb*12.37e-18 + 4*cupb*40.99e-18}
xmla1  lua  luab VDRIVE VDRIVE sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmla2  lua  luab VLO  VLO  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=4    ad=0.15 as=0.15 pd=1.58 ps=1.58
xmla3  luab lua  VDRIVE VDRIVE sky130_fd_pr__pfet_g5v0d10v5  w=0.5  l=1  ad=0.15 as=0.15 pd=1.58 ps=1.58
xmla4  luab lua  VLO  VLO  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=4    ad=0.15 as=0.15 pd=1.58 ps=1.58

xcub   lub  GB   sky130_fd_pr__cap_mim_m3_1  w={cup} l={cup}
xcubb  lubb gbb  sky130_fd_pr__cap_mim_m3_1  w={cupb} l={cupb}
cpub   GB   VSS  {cup*cup*12.37e-18 + 4*cup*40.99e-18}
cpubb  gbb  VSS  {cupb*cupb*12.37e-18 + 4*cupb*40.99e-18}
xmlb1  lub  lubb VDRIVE VDRIVE sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb2  lub  lubb VLO  VLO  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=4    ad=0.15 as=0.15 pd=1.58 ps=1.58
xmlb3  lubb lub  VDRIVE VDRIVE sky130_fd_pr__pfet_g5v0d10v5  w=0.5  l=1  ad=0.15 as=0.15 pd=1.58 ps=1.58
xmlb4  lubb lub  VLO  VLO  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=4    ad=0.15 as=0.15 pd=1.58 ps=1.58

*---- latch pull-downs
* Two cascoded pull-downs act on each latch node, both on VIN cascodes that
* keep every switch drain under VIN. The first ends in a switch to VLO, so
* it pulls the node to VSS in stage 1 and never conducts in stage 2. The
* second ends in a switch to VSS behind a PMOS clamp whose gate sits one
* replica drop below VLO, so it pulls the node to VLO and no lower. The
* first holds the latch state at DC in stage 1, the second in stage 2.
* Each clamp sits in its own n-well on the latch node. The clamp on the
* kicked node (3 um) must beat the 1 um latch PMOS at DC yet load the kick
* little, so it is short. The pull-down of the kicked node also passes a
* PMOS on the gate phase itself, which cuts it off as the phase rises,
* ahead of the complement, so that it never drains the upward kick. That
* PMOS is 10 um wide because its source sits at the cascode source, only
* about 1.6 V at slow_cold. kclamp scales that path.
xmka1  luab VIN  nab  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmka2  nab  GA   VLO  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmka3  luab clamp cab luab sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmka4  cab  VIN  sab  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmka5  sab  GA   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58

xmka6  lua  VIN  na   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=6    l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmka7  na   gab  VLO  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=6    l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmka8  lua  clamp ca  lua  sky130_fd_pr__pfet_g5v0d10v5  w={3*kclamp}  l=0.5 ad={0.87*kclamp} as={0.87*kclamp} pd={6*kclamp+0.58} ps={6*kclamp+0.58}
xmka9  ca   VIN  sa   VSS  sky130_fd_pr__nfet_g5v0d10v5  w={4*kclamp}  l=0.5 ad={1.16*kclamp} as={1.16*kclamp} pd={8*kclamp+0.58} ps={8*kclamp+0.58}
xmka10 ta   gab  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w={4*kclamp}  l=0.5 ad={1.16*kclamp} as={1.16*kclamp} pd={8*kclamp+0.58} ps={8*kclamp+0.58}
xmka11 ta   GA   sa   sa   sky130_fd_pr__pfet_g5v0d10v5  w={10*kclamp} l=0.5 ad={2.9*kclamp} as={2.9*kclamp} pd={20*kclamp+0.58} ps={20*kclamp+0.58}

xmkb1  lubb VIN  nbb  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkb2  nbb  GB   VLO  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkb3  lubb clamp cbb lubb sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkb4  cbb  VIN  sbb  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkb5  sbb  GB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58

xmkb6  lub  VIN  nb   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=6    l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmkb7  nb   gbb  VLO  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=6    l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmkb8  lub  clamp cb  lub  sky130_fd_pr__pfet_g5v0d10v5  w={3*kclamp}  l=0.5 ad={0.87*kclamp} as={0.87*kclamp} pd={6*kclamp+0.58} ps={6*kclamp+0.58}
xmkb9  cb   VIN  sb   VSS  sky130_fd_pr__nfet_g5v0d10v5  w={4*kclamp}  l=0.5 ad={1.16*kclamp} as={1.16*kclamp} pd={8*kclamp+0.58} ps={8*kclamp+0.58}
xmkb10 tb   gbb  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w={4*kclamp}  l=0.5 ad={1.16*kclamp} as={1.16*kclamp} pd={8*kclamp+0.58} ps={8*kclamp+0.58}
xmkb11 tb   GB   sb   sb   sky130_fd_pr__pfet_g5v0d10v5  w={10*kclamp} l=0.5 ad={2.9*kclamp} as={2.9*kclamp} pd={20*kclamp+0.58} ps={20*kclamp+0.58}

*---- clamp level
* A replica of the clamps, diode-connected in its own n-well on VLO, over
* two long NMOS diodes to VSS. A clamp that holds its node at VLO carries
* the replica's current density, raised about fourfold by its larger
* drain voltage, so the replica is made wide. In stage 1, where VLO = VSS,
* the clamp level rests at VSS and nothing flows. The 0.1 pF MIM holds
* the level against the charge that the clamp gates take at each kick.
xmcr1  clamp clamp VLO  VLO  sky130_fd_pr__pfet_g5v0d10v5  w=16   l=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcr2  clamp clamp sink VSS  sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=20   ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcr3  sink sink  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=20   ad=0.12 as=0.12 pd=1.42 ps=1.42
xccr   clamp VLO  sky130_fd_pr__cap_mim_m3_1  w=7 l=7
cpccr  VLO  VSS  {7*7*12.37e-18 + 4*7*40.99e-18}

*---- transfer gate drivers
* One inverter from the kicked latch node, so GA high puts pga at VLO one
* gate delay after the kick. Sized 12/3 um for the 40 um stage-1 transfer
* gate.
xmda1  pga  lua  VDRIVE VDRIVE sky130_fd_pr__pfet_g5v0d10v5  w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58
xmda2  pga  lua  VLO  VLO  sky130_fd_pr__nfet_g5v0d10v5  w=3    l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58

xmdb1  pgb  lub  VDRIVE VDRIVE sky130_fd_pr__pfet_g5v0d10v5  w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58
xmdb2  pgb  lub  VLO  VLO  sky130_fd_pr__nfet_g5v0d10v5  w=3    l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends doubler
