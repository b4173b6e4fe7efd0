*------------------------------------------------------------------------------
* comparator.spice  preamplifier, StrongARM and SR latch
*------------------------------------------------------------------------------
* Benches start the SR latch with .ic on q and qb.
.subckt comparator INP INN STROBE PUMP VDD VSS

*---- preamplifier input pair
* Two devices a side for a common-centroid quad. 3.6 um2 a device gives about
* 2 mV of offset sigma for the pair.
xmip1  amp_n     INP       tail      VSS  sky130_fd_pr__nfet_01v8    w=6      l=0.6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xmip2  amp_n     INP       tail      VSS  sky130_fd_pr__nfet_01v8    w=6      l=0.6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xmin1  amp_p     INN       tail      VSS  sky130_fd_pr__nfet_01v8    w=6      l=0.6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xmin2  amp_p     INN       tail      VSS  sky130_fd_pr__nfet_01v8    w=6      l=0.6    ad=1.74   as=1.74   pd=12.58  ps=12.58

*---- preamplifier loads
* Loads and tail are identical 16 kOhm units, two in series a load and two in
* parallel in the tail, so the gain of about 9.4 at slow_cold depends on
* neither sheet nor head resistance. 32 kOhm into about 30 fF of drawn load
* settles to 63 % in 1 ns, so a decision sees the whole stage-2 packet that
* ended 1 to 3 ns before its strobe.
xrln1  VDD       load_n1   VSS            sky130_fd_pr__res_high_po  w=0.69   l=33
xrln2  load_n1   amp_n     VSS            sky130_fd_pr__res_high_po  w=0.69   l=33
xrlp1  VDD       load_p1   VSS            sky130_fd_pr__res_high_po  w=0.69   l=33
xrlp2  load_p1   amp_p     VSS            sky130_fd_pr__res_high_po  w=0.69   l=33

*---- preamplifier tail
* About 35 uA at tt with 0.25 V across it at slow_cold, for 0.55 V across
* each load.
xrt1   tail      VSS       VSS            sky130_fd_pr__res_high_po  w=0.69   l=33
xrt2   tail      VSS       VSS            sky130_fd_pr__res_high_po  w=0.69   l=33

*---- StrongARM
* strobe switch
xmst   sa_tail   STROBE    VSS       VSS  sky130_fd_pr__nfet_01v8    w=2      l=0.15   ad=0.58   as=0.58   pd=4.58   ps=4.58
* 1 um2 a device holds the latch offset sigma near 9 mV
xmsi   mid_set   amp_n     sa_tail   VSS  sky130_fd_pr__nfet_01v8    w=2      l=0.5    ad=0.58   as=0.58   pd=4.58   ps=4.58
xmri   mid_reset amp_p     sa_tail   VSS  sky130_fd_pr__nfet_01v8    w=2      l=0.5    ad=0.58   as=0.58   pd=4.58   ps=4.58
* cross-coupled pairs, longer than minimum for matching
xmsn   setb      resetb    mid_set   VSS  sky130_fd_pr__nfet_01v8    w=1      l=0.3    ad=0.29   as=0.29   pd=2.58   ps=2.58
xmrn   resetb    setb      mid_reset VSS  sky130_fd_pr__nfet_01v8    w=1      l=0.3    ad=0.29   as=0.29   pd=2.58   ps=2.58
xmsp   setb      resetb    VDD       VDD  sky130_fd_pr__pfet_01v8    w=1      l=0.3    ad=0.29   as=0.29   pd=2.58   ps=2.58
xmrp   resetb    setb      VDD       VDD  sky130_fd_pr__pfet_01v8    w=1      l=0.3    ad=0.29   as=0.29   pd=2.58   ps=2.58
* precharge, minimum
xmsr1  setb      STROBE    VDD       VDD  sky130_fd_pr__pfet_01v8    w=0.42   l=0.15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmrr1  resetb    STROBE    VDD       VDD  sky130_fd_pr__pfet_01v8    w=0.42   l=0.15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsr2  mid_set   STROBE    VDD       VDD  sky130_fd_pr__pfet_01v8    w=0.42   l=0.15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmrr2  mid_reset STROBE    VDD       VDD  sky130_fd_pr__pfet_01v8    w=0.42   l=0.15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

*---- StrongARM output inverters
* The SR latch is buffered because its gate load changes with its state.
* Loaded directly it gave about 6 mV of input-referred hysteresis. NMOS twice
* the PMOS puts the threshold low, so the common droop of both outputs
* early in a decision never sets and resets the latch together.
xmsip  set       setb      VDD       VDD  sky130_fd_pr__pfet_01v8    w=0.42   l=0.15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsin  set       setb      VSS       VSS  sky130_fd_pr__nfet_01v8    w=0.84   l=0.15   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmrip  reset     resetb    VDD       VDD  sky130_fd_pr__pfet_01v8    w=0.42   l=0.15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmrin  reset     resetb    VSS       VSS  sky130_fd_pr__nfet_01v8    w=0.84   l=0.15   ad=0.2436 as=0.2436 pd=2.26   ps=2.26

*---- SR latch
* NOR pair, series PMOS doubled
xmq1   q_mid     reset     VDD       VDD  sky130_fd_pr__pfet_01v8    w=0.84   l=0.15   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmq2   q         qb        q_mid     VDD  sky130_fd_pr__pfet_01v8    w=0.84   l=0.15   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmq3   q         reset     VSS       VSS  sky130_fd_pr__nfet_01v8    w=0.42   l=0.15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmq4   q         qb        VSS       VSS  sky130_fd_pr__nfet_01v8    w=0.42   l=0.15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmb1   qb_mid    set       VDD       VDD  sky130_fd_pr__pfet_01v8    w=0.84   l=0.15   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmb2   qb        q         qb_mid    VDD  sky130_fd_pr__pfet_01v8    w=0.84   l=0.15   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmb3   qb        set       VSS       VSS  sky130_fd_pr__nfet_01v8    w=0.42   l=0.15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmb4   qb        q         VSS       VSS  sky130_fd_pr__nfet_01v8    w=0.42   l=0.15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

*---- output buffer
* sized for 20 fF of wire and one logic input
xmop   PUMP      qb        VDD       VDD  sky130_fd_pr__pfet_01v8    w=2      l=0.15   ad=0.58   as=0.58   pd=4.58   ps=4.58
xmon   PUMP      qb        VSS       VSS  sky130_fd_pr__nfet_01v8    w=1      l=0.15   ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends comparator
