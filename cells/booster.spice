*------------------------------------------------------------------------------
* booster.spice  level-up clock booster for the second doubler stage
*------------------------------------------------------------------------------
* Four equal lifts take the stage-1 plate phases PA/PB and gate phases GA/GB
* from 0..VDD to 0..VHI. Every lift has the same chain, scaled only at its
* output, so plate and gate phases keep the four-phase order.
.subckt booster PA PB GA GB CKA2 CKB2 GA2 GB2 VHI VDD VSS

*---- plate phases
* 48 um output PMOS and 16 um NMOS swing a stage-2 plate in about 0.2 ns
* (10 to 90 %, slow_cold, doubler bench). The 4 pF flying capacitor floats
* while both its switches are open, so the edge sees mostly its bottom
* plate. The output PMOS then carries the transfer in series with the
* stage-2 switch, about 140 Ohm against the switch's 180 Ohm at slow_cold.
* Width here costs more packet per Ohm than switch width does, because its
* gate charge is drawn from V1.
xplata PA CKA2 VHI VDD VSS booster_lift wpo=48 wno=16 wpd=6 wnd=3
xplatb PB CKB2 VHI VDD VSS booster_lift wpo=48 wno=16 wpd=6 wnd=3

*---- gate phases
* The stage-2 level-up stage loads each gate phase with about 0.1 pF: the
* 50 fF coupling capacitor, the complement inverter and a pull-down gate.
xgatea GA GA2  VHI VDD VSS booster_lift wpo=8  wno=4  wpd=2 wnd=1
xgateb GB GB2  VHI VDD VSS booster_lift wpo=8  wno=4  wpd=2 wnd=1

*---- wire loads
cwa    CKA2 VSS 15f
cwb    CKB2 VSS 15f
cwga   GA2  VSS 10f
cwgb   GB2  VSS 10f

.ends booster

*------------------------------------------------------------------------------
* One lift: complement, cross-coupled level shifter, break-before-make driver
*------------------------------------------------------------------------------
.subckt booster_lift IN OUT VHI VDD VSS wpo=40 wno=16 wpd=6 wnd=3

*---- input delay and complement on VDD
* The long-channel middle inverter holds the lifted plate back about 2 ns,
* until the stage-1 transfer switch that feeds VHI has closed.
xmi1   inb  IN   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2   inb  IN   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3   ind  inb  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4   ind  inb  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=2    ad=0.15 as=0.15 pd=1.58 ps=1.58
xmi5   indb ind  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi6   indb ind  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

*---- level shifter
* Pull-downs see only VDD on their gates, so they are eight times the
* strength of the long pull-ups to win at slow_cold. The weak pull-ups
* keep the crossing current, and so the charge drawn from VHI, small.
xms1   ls   ind  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2   lsb  indb VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3   ls   lsb  VHI  VHI  sky130_fd_pr__pfet_g5v0d10v5  w=0.5  l=1    ad=0.15 as=0.15 pd=1.58 ps=1.58
xms4   lsb  ls   VHI  VHI  sky130_fd_pr__pfet_g5v0d10v5  w=0.5  l=1    ad=0.15 as=0.15 pd=1.58 ps=1.58

*---- shifted phase
xmh1   sh   ls   VHI  VHI  sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh2   sh   ls   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

*---- break-before-make
* The output PMOS gate (pg, NAND) falls only once the NMOS gate (ng) is
* low, and ng rises only once pg is high, so the slow shifter edges never
* turn both output devices on.
xmp1   pg   sh   VHI  VHI  sky130_fd_pr__pfet_g5v0d10v5  w={wpd} l=0.5  ad={wpd*0.29} as={wpd*0.29} pd={2*wpd+0.58} ps={2*wpd+0.58}
xmp2   pg   ngb  VHI  VHI  sky130_fd_pr__pfet_g5v0d10v5  w={wpd} l=0.5  ad={wpd*0.29} as={wpd*0.29} pd={2*wpd+0.58} ps={2*wpd+0.58}
xmp3   pg   sh   pn   VSS  sky130_fd_pr__nfet_g5v0d10v5  w={wpd} l=0.5  ad={wpd*0.29} as={wpd*0.29} pd={2*wpd+0.58} ps={2*wpd+0.58}
xmp4   pn   ngb  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w={wpd} l=0.5  ad={wpd*0.29} as={wpd*0.29} pd={2*wpd+0.58} ps={2*wpd+0.58}

xmn1   nn   sh   VHI  VHI  sky130_fd_pr__pfet_g5v0d10v5  w={2*wnd} l=0.5 ad={wnd*0.58} as={wnd*0.58} pd={4*wnd+0.58} ps={4*wnd+0.58}
xmn2   ng   pgb  nn   VHI  sky130_fd_pr__pfet_g5v0d10v5  w={2*wnd} l=0.5 ad={wnd*0.58} as={wnd*0.58} pd={4*wnd+0.58} ps={4*wnd+0.58}
xmn3   ng   sh   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w={wnd} l=0.5  ad={wnd*0.29} as={wnd*0.29} pd={2*wnd+0.58} ps={2*wnd+0.58}
xmn4   ng   pgb  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w={wnd} l=0.5  ad={wnd*0.29} as={wnd*0.29} pd={2*wnd+0.58} ps={2*wnd+0.58}

*---- gate sense
xmf1   ngb  ng   VHI  VHI  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf2   ngb  ng   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58
xmf3   pgb  pg   VHI  VHI  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf4   pgb  pg   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58

*---- output
xmo1   OUT  pg   VHI  VHI  sky130_fd_pr__pfet_g5v0d10v5  w={wpo} l=0.5  ad={wpo*0.29} as={wpo*0.29} pd={2*wpo+0.58} ps={2*wpo+0.58}
xmo2   OUT  ng   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w={wno} l=0.5  ad={wno*0.29} as={wno*0.29} pd={2*wno+0.58} ps={2*wno+0.58}

.ends booster_lift
