tobdoublerail pump open loop with its output held at two levels
*------------------------------------------------------------------------------
* pump.sp  charge per toggle, dip and transfer timing of the pump
*------------------------------------------------------------------------------
.include ../cells/clkgen.spice
.include ../cells/booster.spice
.include ../cells/doubler.spice
.include ../cells/divider.spice
.include ../cells/comparator.spice
.include ../cells/tobdoublerail.spice

.param iload = 0

*---- stimulus
* VREF at 1.5 V keeps FB below it up to 8.25 V, so every decision asks for
* a toggle and the pump runs open loop. EN rises at 100 ns, after the rail's
* own drain on VOUT has been read at rest.
.param vdd_start = {vdd} en_start = 0 en_end = {vdd} en_time = 100n vref_dc = 1.5
.param clk_pulses = 0
.include rail.inc

*---- output held at 5.3 V, then at 5.7 V from 720 ns
* Holding the output reads each point of the pump's line at a known
* voltage, where a current load would take about 2.5 us (Rout times 100 pF)
* to settle. The levels bracket regulation by 200 mV either side.
.param vlow = 5.3 vhigh = 5.7
vhold  held  0     pwl(0 {vlow} 700n {vlow} 720n {vhigh})
rhold  vout  held  1

*---- rest state at the low level, phase A lifted
.param vout0 = {vlow}
.param v1_0 = {(2*16*vdd + 2*4*vout0)/(16 + 4*4)}
.include rest_state.inc

*---- step control
* As in the whole-rail decks: each figure is a mean over a dozen toggles.
.options trtol=15 bypass=1

.control
set num_threads=1
save i(vhold) v(clk) v(xdut.strobe) v(xdut.xclkgen.capture) v(xdut.pa) v(xdut.v1)
* Steps are held under 0.5 ns: a longer step across a clock-generator edge
* converged on the wrong state of its phase flop.
tran 0.1n 1.3u 0 0.5n

let iout = i(vhold)
set wr_singlescale
set wr_vecnames
wrdata pump.dat iout v(clk) v(xdut.strobe) v(xdut.xclkgen.capture) v(xdut.pa) v(xdut.v1)
.endc
.end
