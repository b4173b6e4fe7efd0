*------------------------------------------------------------------------------
* booster.spice  level-up clock booster for the second doubler stage
*------------------------------------------------------------------------------
* Four lifts take the stage-1 plate phases PA/PB and gate phases GA/GB from
* 0..VDD to 0..VHI. They share one chain, scaled at its output and held by
* a middle inverter whose lengths set each lift's rising and falling delay.
.subckt booster PA PB GA GB CKA2 CKB2 GA2 GB2 VHI VDD VSS

*---- plate phases
* 96 um output PMOS and 16 um NMOS swing a stage-2 plate in about 0.15 ns
* (10 to 90 %, slow_cold, doubler bench). The 4 pF flying capacitor floats
* while both its switches are open, so the edge sees mostly its bottom
* plate. The output PMOS then carries the transfer in series with the
* stage-2 switch, about 140 Ohm against the switch's 240 Ohm at ss, 1.7 V,
* 85 C (260 Ohm at 48 um). Its gate and 12 um driver draw about 0.5 pC more
* from V1 per toggle than at 48 um. Both edges take the same 1.45 um hold,
* so the falling plate leads the rising one by about a tap.
xplata PA CKA2 VHI VDD VSS booster_lift wpo=96 wno=16 wpd=12 wnd=3 lrise=1.45 lfall=1.45
xplatb PB CKB2 VHI VDD VSS booster_lift wpo=96 wno=16 wpd=12 wnd=3 lrise=1.45 lfall=1.45

*---- gate phases
* The stage-2 level-up stage loads each gate phase with about 0.1 pF: the
* 50 fF coupling capacitor, the complement inverter and a pull-down gate.
* A rising gate phase closes a stage-2 switch and starts the transfer, so
* it takes the plates' 1.45 um hold, and its lighter output makes it about
* 0.5 ns quicker than a rising plate. A falling gate phase keeps the 2 um
* hold. A switch opened any earlier kicks VOUT before the PA edge at which
* the doubler bench ends the previous transfer window, and at fast_hot the
* kick would be read as the end of that transfer.
xgatea GA GA2  VHI VDD VSS booster_lift wpo=8  wno=4  wpd=2 wnd=1 lrise=1.45 lfall=2
xgateb GB GB2  VHI VDD VSS booster_lift wpo=8  wno=4  wpd=2 wnd=1 lrise=1.45 lfall=2

*---- wire loads
cwa    CKA2 VSS 15f
cwb    CKB2 VSS 15f
cwga   GA2  VSS 10f
cwgb   GB2  VSS 10f

.ends booster

*------------------------------------------------------------------------------
* One lift: complement, cross-coupled level shifter, break-before-make driver
*------------------------------------------------------------------------------
.subckt booster_lift IN OUT VHI VDD VSS wpo=40 wno=16 wpd=6 wnd=3 lrise=2 lfall=2

*---- input delay and complement on VDD
* The long-channel middle inverter holds each lift back. Its PMOS (lrise)
* times a rising output and its NMOS (lfall) a falling one. With 1.45 um a
* stage-2 plate rises about when the stage-1 switch that feeds VHI closes,
* and the stage-2 switch closes 0.8 to 1.5 ns after it (stage1 and doubler
* benches, fast_hot and slow_hot_low), so stage 1 is already refilling V1
* when the stage-2 transfer draws on it.
xmi1   inb  IN   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2   inb  IN   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3   ind  inb  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5  w=1    l={lrise} ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4   ind  inb  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l={lfall} ad=0.15 as=0.15 pd=1.58 ps=1.58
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
