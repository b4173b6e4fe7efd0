comparator preamplifier settling behind the divider
*------------------------------------------------------------------------------
* preamp.sp  divider ratio, preamplifier settling and the rail's VOUT load
*------------------------------------------------------------------------------
.include ../cells/divider.spice
.include ../cells/comparator.spice

*---- supply and reference as in the rail
vdd     vdd    0      {vdd}
vref    refs   0      1.0
rref    refs   vref   10k
cref    vref   0      1p

*---- strobe held low
* The stage-2 transfer lands 15 to 25 ns after its edge, while the StrongARM
* is reset, so the preamplifier settles into its reset-phase load.
vstb    strobe 0      0

*---- TOP stepped across the trip point
* 11 mV on TOP moves FB by 2 mV, from 1 mV below VREF to 1 mV above. The
* step is as fast as the stage-2 transfer's rise.
.param vstep = 11m
vtop    tops   0      pwl(0 {5.5 - vstep/2} 30n {5.5 - vstep/2} 30.5n {5.5 + vstep/2}) ac 1
rtop    tops   top    1

*---- device under test
xdiv    top    fb     0      divider
xcmp    fb     vref   strobe pump vdd 0  comparator
cwfb    fb     0      10f
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
set num_threads=1

*---- ratio and drain at 5.5 V
alter vtop dc = 5.5
op
let ratio = v(fb) / v(top)
let idiv_ua = -i(vtop) * 1e6
echo "ratio = $&ratio"
echo "idiv_ua = $&idiv_ua"

*---- VOUT load of the divider at 1 MHz
ac lin 1 1meg 1meg
let crail_pf = 1e12 * imag(-i(vtop)) / (2 * pi * 1meg)
echo "crail_pf = $&crail_pf"

*---- step
tran 0.05n 80n 0 0.1n
let diff = v(xcmp.amp_n) - v(xcmp.amp_p)
let vin  = v(fb) - v(vref)
set wr_singlescale
set wr_vecnames
wrdata preamp.dat diff vin
.endc
.end
