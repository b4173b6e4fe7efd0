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

*---- stimulus, EN high and no steady load
.param iload = 0
.param vdd_start = {vdd} en_start = {vdd} en_end = {vdd} en_time = 1u vref_dc = 1.0
.param clk_pulses = 0
.include rail.inc

*---- load step, 10 ns edges
istep  vout  0     pulse(0 10u 1.5u 10n 10n 2u 10)

*---- start in regulation, phase A lifted
.param vout0 = 5.5
.param v1_0 = {(2*16*vdd + 2*4*vout0)/(16 + 4*4)}
.include rest_state.inc

*---- step control
* Device bypass takes a fifth to a quarter off the CPU time, with peaks,
* stress and settling figures equal to the runs without it.
.options bypass=1

.control
set num_threads=1
save v(vout)
* Steps are held under 0.5 ns: a longer step across a clock-generator edge
* converged on the wrong state of its phase flop.
tran 1n 5u 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata loadstep.dat v(vout)
.endc
.end
