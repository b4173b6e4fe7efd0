tobdoublerail restart of enable from a held pump state
*------------------------------------------------------------------------------
* restart.sp  enable at 0.5 us after a pause, stress maxima
*------------------------------------------------------------------------------
.include ../cells/clkgen.spice
.include ../cells/booster.spice
.include ../cells/doubler.spice
.include ../cells/divider.spice
.include ../cells/comparator.spice
.include ../cells/tobdoublerail.spice

.param iload = 10u
.param vrestart = 3.0

*---- stimulus, EN rising at 0.5 us
.param vdd_start = {vdd} en_start = 0 en_end = {vdd} en_time = 0.5u vref_dc = 1.0
.param clk_pulses = 0
.include rail.inc

*---- pump held with phase A lifted after a pause
* Every preset comes from a pause record of the rail, named in the include:
* VOUT at 5.4 V after a short pause, at 3.0 V after a long one, and the
* floor that the idle rail decays to for vrestart 0.
.include pause_state.inc

*---- record length
* Each record ends 2 us of final window after its slowest corner settles
* (CI run of this release): 0.17 us after enable from 5.4 V, 2.55 us from
* 3.0 V and 3.92 us from the floor, all at slow_cold. The restart bench
* starts after the locked rows' benches, so its longest record sets the
* end of the sign-off.
.csparam tstop = {vrestart > 4 ? 3u : vrestart > 1 ? 6u : 7u}

*---- step control
* Device bypass takes a fifth to a quarter off the CPU time, with peaks,
* stress and settling figures equal to the runs without it.
.options bypass=1

.control
set num_threads=1
save v(vout) v(en) v(xdut.fb) v(vref)
.include stress_save.inc
* Steps are held under 0.5 ns: a longer step across a clock-generator edge
* converged on the wrong state of its phase flop.
tran 1n $&tstop 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout) v(en) v(xdut.fb) v(vref)
.include stress_probes.inc
.endc
.end
