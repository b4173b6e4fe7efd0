comparator offset and decision delay on a slow differential ramp
*------------------------------------------------------------------------------
* offset.sp  comparator trip points and delay on a slow ramp
*------------------------------------------------------------------------------
.include ../cells/comparator.spice

*---- supply
vdd    vdd    0       {vdd}

*---- inputs
* A search ramp of 2 mV a decision finds the trip point, and a slow ramp
* about it, 20 mV/us or 0.5 mV a decision, gives the offset. Both move INN
* alone, so the 650k source on INP adds no lag. INP is set before the slow
* ramp to hold the common mode at 1.000 V at the trip point.
* search ramp from -30 mV to +30 mV
vinp   src_p  0       dc 1.0
rinp   src_p  inp     650k
cinp   inp    0       0.55p
vinn   src_n  0       pwl(0 1.030 50n 1.030 800n 0.970)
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

* reltol stays at 1e-4 for the decision delay. At the default the delay
* near the trip point read about 0.1 ns short (extracted comparator, tt,
* three samples), though the offsets moved by only 0.01 mV.
.option reltol=1e-4

.control
set num_threads=1
save v(inp) v(inn) v(strobe) v(pump) i(vdd)

*---- search
* The search stops once PUMP has fallen. Without a fall the trip time stays
* at the end of the search ramp, and a trip above the slow ramp then leaves
* a record without a trip, which fails.
stop when v(pump) < 0.3
tran 1n 0.825u
delete all
let half = vecmax(v(strobe)) / 2
let vdiff = v(inp) - v(inn)
let search_time = 0.825u
meas tran search_time  when v(pump)=$&half fall=1
meas tran search_vdiff find vdiff at=$&search_time

*---- slow ramp about the search result
* The centre is half a search step below the search trip. The measurement
* starts the up ramp at the record's lowest point, so the ramp ends 0.5 mV
* above its start.
let center   = search_vdiff - 1e-3
let inp_dc   = 1 + center / 2
let inn_low  = 1 - center / 2 - 3.5e-3
let inn_high = 1 - center / 2 + 3.5e-3
let inn_end  = 1 - center / 2 + 3.0e-3
alter vinp dc = $&inp_dc
alter @vinn[pwl] = [ 0 $&inn_high 50n $&inn_high 400n $&inn_low 725n $&inn_end ]
tran 1n 0.75u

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
meas tran idd_average avg i(vdd) from=50n to=725n
let idd_ua = -1e6 * idd_average
echo "idd_ua = $&idd_ua"
.endc

.end
