tobdoublerail start-up from 0 V
*------------------------------------------------------------------------------
* startup.sp  enable at 0.5 us, 16 us of record, stress maxima
*------------------------------------------------------------------------------
.include ../cells/clkgen.spice
.include ../cells/booster.spice
.include ../cells/doubler.spice
.include ../cells/divider.spice
.include ../cells/comparator.spice
.include ../cells/tobdoublerail.spice

.param iload = 10u

*---- supply, ramped from 0 V in 100 ns
vdd    vdd   0     pwl(0 0 100n {vdd})

*---- clock, 20 MHz through 100 Ohm
vclk   clks  0     pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
rclk   clks  clk   100

*---- enable, rising at 0.5 us
ven    ens   0     pulse(0 {vdd} 0.5u 1n 1n 1 2)
ren    ens   en    1k

*---- reference, 1.000 V through 10 kOhm
vref   refs  0     1.0
rref   refs  vref  10k
cref   vref  0     1p

*---- device under test
xdut   vdd 0 clk en vref vout  tobdoublerail

*---- load
cload  vout  0     100p
iload  vout  0     {iload}

*---- start from 0 V
* Every node starts at 0 V with the supply, so no junction sees a forward
* bias that the circuit itself did not make.

.control
set num_threads=1
save v(vout) v(en) v(xdut.fb) v(vref)
.include stress_save.inc
tran 1n 16u uic

set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout) v(en) v(xdut.fb) v(vref)
.include stress_probes.inc
.endc
.end
