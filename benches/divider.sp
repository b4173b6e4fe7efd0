divider tracking through a start-up staircase and hold
*------------------------------------------------------------------------------
* divider.sp  FB against 2/11 of TOP, and DC current
*------------------------------------------------------------------------------
.include ../cells/divider.spice
.include ../cells/comparator.spice

*---- timing
* 80 packets bring TOP to 5.5 V in 2 us, a little faster than the whole
* rail's start-up at tt (2.5 us). The hold then pumps every 12th decision.
.param tstart  = 50n
.param npacket = 80
.param tramp   = {tstart + npacket * 25n}
.csparam tstart = {tstart}

*---- supply and reference
vdd     vdd    0      {vdd}
vref    refs   0      1.0
rref    refs   vref   10k
cref    vref   0      1p

*---- strobe, 12 ns high at each clock edge
vstb    stbs   0      pulse(0 {vdd} 5n 0.5n 0.5n 11.5n 25n)
rstb    stbs   strobe 100

*---- pump packets
* Each packet comes from the 7.2 V open-loop level through 3 kOhm for 6 ns,
* which gives 144 mV steps at 0 V and 34 mV at 5.5 V on 100 pF, and lands
* 8 ns after the strobe as the stage-2 transfer does.
vtick   tick   0      pulse(0 1 {tstart + 13n} 1n 1n 5n 25n)
vramp   ramp   0      pwl(0 1 {tramp} 1 {tramp + 1n} 0)
vhold   hold   0      pulse(0 1 {tramp + 288n} 1n 1n 5n 300n)
bpump   0      top    i = (v(tick) * v(ramp) + v(hold)) * (7.2 - v(top)) / 3k

*---- output load
* 580 kOhm draws about 10 uA at 5.5 V and holds TOP at 0 V before the first
* packet, where a current sink would pull it negative.
cload   top    0      100p
rload   top    0      580k

*---- device under test and its comparator
xdut    top    fb     0      divider
xcmp    fb     vref   strobe pump vdd 0  comparator
cwfb    fb     0      10f
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

*---- static copy for the DC current
vstatic static 0      5.5
xstatic static fbstat 0      divider

.control
set num_threads=1
save v(top) v(fb) i(vstatic)
op
let idc_ua = -i(vstatic) * 1e6
print idc_ua

tran 0.1n 4.5u 0 0.2n

*---- tracking error
* Judged from one decision after the first packet, while TOP is above 1 V.
let ratio = 2 / 11
let judged = (time gt tstart + 25n) * (v(top) gt 1)
let error = judged * abs(v(fb) - ratio * v(top)) / (ratio * v(top) + 1 - judged)
let fb_error_pct = 100 * vecmax(error)
print fb_error_pct
.endc
.end
