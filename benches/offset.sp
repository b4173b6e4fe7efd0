comparator offset and decision delay on a slow differential ramp
*------------------------------------------------------------------------------
* offset.sp  comparator trip points and delay on a slow ramp
*------------------------------------------------------------------------------
.include ../cells/comparator.spice

*---- supply
vdd    vdd    0       {vdd}

*---- inputs
* The difference is split evenly about 1.000 V. It moves 20 mV/us, 0.5 mV a
* decision, and the pins see it through the divider tap and VREF impedances.
vinp   src_p  0       pwl(0 0.985 0.25u 0.985 3.25u 1.015 6.25u 0.985)
rinp   src_p  inp     650k
cinp   inp    0       0.55p
vinn   src_n  0       pwl(0 1.015 0.25u 1.015 3.25u 0.985 6.25u 1.015)
rinn   src_n  inn     10k
cinn   inn    0       1p

*---- strobe, 40 MHz, 12 ns high
vstb   src_s  0       pulse(0 {vdd} 5n 0.5n 0.5n 11.5n 25n)
rstb   src_s  strobe  100

*---- device under test
xdut   inp    inn     strobe pump vdd 0  comparator

*---- PUMP wire and logic input
xmlp   pumpb  pump    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmln   pumpb  pump    0      0    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwpump pump   0       20f

*---- latch start, PUMP high as the first decision will leave it
.ic v(xdut.q)={vdd} v(xdut.qb)=0

* A tight reltol is needed because at the default, integration error flips
* decisions within a few millivolts of the trip point.
.option reltol=1e-4

.control
set num_threads=1
save v(inp) v(inn) v(strobe) v(pump) i(vdd)
tran 1n 6.3u

*---- record
let vdiff = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata offset.dat vdiff strobe pump

*---- trip points and delay
let half = vecmax(v(strobe)) / 2
meas tran first_edge when v(strobe)=$&half rise=1
meas tran trip_up    when v(pump)=$&half fall=1
meas tran trip_down  when v(pump)=$&half rise=1
let delay_up   = trip_up - first_edge - floor((trip_up - first_edge) / 25n) * 25n
let delay_down = trip_down - first_edge - floor((trip_down - first_edge) / 25n) * 25n
let edge_up    = trip_up - delay_up
let edge_down  = trip_down - delay_down
meas tran vdiff_up   find vdiff at=$&edge_up
meas tran vdiff_down find vdiff at=$&edge_down
let offset_ngspice_mv = 1000 * (vdiff_up + vdiff_down) / 2
let delay_ngspice_ns  = 1e9 * max(delay_up, delay_down)
echo "offset_ngspice_mv = $&offset_ngspice_mv"
echo "delay_ngspice_ns = $&delay_ngspice_ns"

*---- supply current
meas tran idd_average avg i(vdd) from=0.25u to=6.25u
let idd_ua = -1e6 * idd_average
echo "idd_ua = $&idd_ua"
.endc

.end
