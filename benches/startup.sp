tobdoublerail start-up from 0 V
*------------------------------------------------------------------------------
* startup.sp  enable at 0.5 us, 8 us of record, stress maxima
*------------------------------------------------------------------------------
.include ../cells/clkgen.spice
.include ../cells/booster.spice
.include ../cells/doubler.spice
.include ../cells/divider.spice
.include ../cells/comparator.spice
.include ../cells/tobdoublerail.spice

.param iload = 10u

*---- stimulus, supply ramped from 0 V and EN rising at 0.5 us
.param vdd_start = 0 en_start = 0 en_end = {vdd} en_time = 0.5u vref_dc = 1.0
.param clk_pulses = 0
.include rail.inc

*---- start from 0 V
* Every node starts at 0 V with the supply, so no junction sees a forward
* bias that the circuit itself did not make.

*---- step control
* Device bypass takes a fifth to a quarter off the CPU time, with peaks,
* stress and settling figures equal to the runs without it.
.options bypass=1

.control
set num_threads=1
save v(vout) v(en) v(xdut.fb) v(vref)
.include stress_save.inc
* Steps are held under 0.5 ns: a longer step across a clock-generator edge
* converged on the wrong state of its phase flop. The slowest start-up, at
* slow_cold, settles about 4 us after enable, so 8 us leaves the 2 us of
* final window and several rest intervals without load.
tran 1n 8u 0 0.5n uic

set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout) v(en) v(xdut.fb) v(vref)
.include stress_probes.inc
.endc
.end
