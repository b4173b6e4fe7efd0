tobdoublerail load step near regulation
*------------------------------------------------------------------------------
* loadstep.sp  0 to 10 uA at 1.5 us and back at 3.5 us
*------------------------------------------------------------------------------
.include ../cells/clkgen.spice
.include ../cells/booster.spice
.include ../cells/doubler.spice
.include ../cells/divider.spice
.include ../cells/comparator.spice
.include ../cells/tobdoublerail.spice

*---- supply
vdd    vdd   0     {vdd}

*---- clock, 20 MHz through 100 Ohm
vclk   clks  0     pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
rclk   clks  clk   100

*---- enable, held high
ven    ens   0     {vdd}
ren    ens   en    1k

*---- reference, 1.000 V through 10 kOhm
vref   refs  0     1.0
rref   refs  vref  10k
cref   vref  0     1p

*---- device under test
xdut   vdd 0 clk en vref vout  tobdoublerail

*---- load, stepped with 10 ns edges
cload  vout  0     100p
iload  vout  0     pulse(0 10u 1.5u 10n 10n 2u 10)

*---- start in regulation, phase A lifted
.include regulation_start.inc

.control
set num_threads=1
save v(vout)
tran 1n 5u

set wr_singlescale
set wr_vecnames
wrdata loadstep.dat v(vout)
.endc
.end
