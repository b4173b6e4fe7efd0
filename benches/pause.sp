tobdoublerail pause with EN low after regulation
*------------------------------------------------------------------------------
* pause.sp  rail held with EN low just after it pumped
*------------------------------------------------------------------------------
.include ../cells/clkgen.spice
.include ../cells/booster.spice
.include ../cells/doubler.spice
.include ../cells/divider.spice
.include ../cells/comparator.spice
.include ../cells/tobdoublerail.spice

.param iload = 0
.param clock = 1
.param pause_time = 12u

*---- stimulus, EN falling at 2 us
* With clock = 0, CLK stops low three periods after EN falls, once the
* enable synchroniser has taken EN low.
.param vdd_start = {vdd} en_start = {vdd} en_end = 0 en_time = 2u vref_dc = 1.0
.param clk_pulses = {clock > 0 ? 0 : 43}
.include rail.inc

*---- regulation reached from 5.3 V, as in the regulation deck
.param vout0 = 5.3
.param v1_0 = {(2*16*vdd + 2*4*vout0)/(16 + 4*4)}
.include rest_state.inc
.csparam tstop = {en_time + pause_time}

*---- step control
.options trtol=15 bypass=1

.control
set num_threads=1
.include pause_probes.inc
save $probes
* Steps are held under 0.5 ns: a longer step across a clock-generator edge
* converged on the wrong state of its phase flop.
tran 1n $&tstop 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata pause.dat $probes
.endc
.end
