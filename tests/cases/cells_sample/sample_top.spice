*------------------------------------------------------------------------------
* sample_top.spice  two pump stages and a clock driver
*------------------------------------------------------------------------------
.subckt driver CLK CKO VHI VSS

*---- lift and series resistor
xlift    CLK  ckn   VHI  VSS  lift
rout     ckn  CKO   200

.ends driver

.subckt sample_top VDD VOUT CLK VSS

*---- stages
xstage1  VDD  v1    CLK  g1  VSS  pump
xstage2  v1   VOUT  ck2  g2  VSS  pump  wn=8

*---- clock driver
xdrive   CLK  ck2   v1   VSS      driver

*---- gate bias
xmbias   g1   VDD   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
rbias    g2   v1    1meg

.ends sample_top
