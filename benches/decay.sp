tobdoublerail decay of the idle rail with EN low
*------------------------------------------------------------------------------
* decay.sp  rail left idle from its rest state, 2 ms
*------------------------------------------------------------------------------
.include ../cells/clkgen.spice
.include ../cells/booster.spice
.include ../cells/doubler.spice
.include ../cells/divider.spice
.include ../cells/comparator.spice
.include ../cells/tobdoublerail.spice

.param iload = 0
.param pause_time = 2m

*---- stimulus, EN and CLK held low
* A clock edge under the long steps of this record can settle the phase
* flop in its other state, so CLK never starts.
.param vdd_start = {vdd} en_start = 0 en_end = 0 en_time = 1u vref_dc = 1.0
.param clk_pulses = -1
.include rail.inc

*---- pump state as EN falls after regulation, phase A lifted
.include pause_start.inc
.csparam tstop = {pause_time}

*---- step control
.options trtol=15 bypass=1

.control
set num_threads=1
.include pause_probes.inc
save $probes
* Nothing switches, so the step may grow to 2 us.
tran 10n $&tstop 0 2u

set wr_singlescale
set wr_vecnames
wrdata pause.dat $probes
.endc
.end
