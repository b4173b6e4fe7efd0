*------------------------------------------------------------------------------
* rail.inc  supply, clock, enable, reference and load of the rail
*------------------------------------------------------------------------------
* The deck sets vdd_start, en_start, en_end, en_time, clk_pulses, vref_dc
* and iload before this include.

*---- supply, from vdd_start to vdd in 100 ns
vdd    vdd   0     pwl(0 {vdd_start} 100n {vdd})

*---- clock, 20 MHz through 100 Ohm
* CLK stays low after clk_pulses periods. A count of 0 runs it throughout,
* and a negative count holds it low from the start.
vclk   clks  0     pulse(0 {clk_pulses < 0 ? 0 : vdd} 5n 0.5n 0.5n 24.5n 50n {abs(clk_pulses)})
rclk   clks  clk   100

*---- enable from en_start to en_end at en_time, through 1 kOhm
ven    ens   0     pwl(0 {en_start} {en_time} {en_start} {en_time + 1n} {en_end})
ren    ens   en    1k

*---- reference, vref_dc (1.000 V) through 10 kOhm
vref   refs  0     {vref_dc}
rref   refs  vref  10k
cref   vref  0     1p

*---- device under test
xdut   vdd 0 clk en vref vout  tobdoublerail

*---- load
* The sink gives way below a few hundred millivolts, as a real load does, so
* it never drives an unpowered rail below ground.
cload  vout  0     100p
bload  vout  0     i = {iload} * (1 - exp(-max(v(vout), 0) / 0.1))
