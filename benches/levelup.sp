tobdoublerail stage-2 level-up latches under static gate phases
*------------------------------------------------------------------------------
* levelup.sp  stage-2 latches flipping from a wrong start at DC
*------------------------------------------------------------------------------
.include ../cells/doubler.spice

.param v1 = 3.1 vout = 5.5

*---- rails
* vmlo meters VLO, vmphase the gate phase complements and vmdrive the
* latches and transfer gate drivers. VIN and VOUT have sources of their
* own, so the switches stay out of the latch current.
vin    vin    0     {v1}
vlo    vlo    0     {v1}
vmlo   vlo    vlom  0
vmphase vlo   vphase 0
vout   vout   0     {vout}
vmdrive vout  vdrive 0
vnh    vnh    0     {v1 + 0.11*(vout - v1)}

*---- gate phases held, A high and B low
* Each phase comes from a booster output stage, about 1 kOhm.
vga    gas    0     {v1}
rga    gas    ga    1k
vgb    gbs    0     0
rgb    gbs    gb    1k

*---- stage under test, plates held low
xstage vin vout vlom vnh 0 0 ga gb vphase vdrive 0  doubler

*---- both latches started in the wrong state
* GA high asks for lua at VOUT and GB low for lub at VLO. Each latch starts
* the other way round, with its transfer gate at the wrong rail.
.ic v(xstage.lua)={v1}   v(xstage.luab)={vout}
+   v(xstage.lub)={vout} v(xstage.lubb)={v1}
+   v(xstage.pga)={vout} v(xstage.pgb)={v1}
+   v(xstage.fa)={v1}    v(xstage.fb)={v1}
+   v(xstage.gna)={v1}   v(xstage.gnb)={v1}
+   v(xstage.pwa)={v1}   v(xstage.pwb)={v1}

.options method=gear

.control
set num_threads=1
save v(vlo) v(vout) v(xstage.lua) v(xstage.luab) v(xstage.lub) v(xstage.lubb)
+    v(xstage.pga) v(xstage.pgb) v(xstage.clamp) i(vmlo) i(vmphase) i(vmdrive)

let flip_max = 0
let overshoot_max = -1
let current_max = 0
let failed = 0

*---- rail pairs, V1 and VOUT
* From early start-up (VOUT - V1 = 0.5 V) to the top of the output range.
let lows  = vector(7)
let highs = vector(7)
let lows[0] = 2.6
let highs[0] = 3.1
let lows[1] = 3.0
let highs[1] = 3.5
let lows[2] = 3.1
let highs[2] = 4.1
let lows[3] = 3.1
let highs[3] = 4.6
let lows[4] = 3.1
let highs[4] = 5.5
let lows[5] = 3.0
let highs[5] = 5.7
let lows[6] = 3.3
let highs[6] = 5.7

let run = 0
while run < 7
  let low = lows[run]
  let high = highs[run]
  alterparam v1 = $&low
  alterparam vout = $&high
  reset
  tran 10p 200n

  *---- flip times of both transfer gates
  * A gate that has not reached its rail by the end counts as missed, and
  * its flip time stays at 1 s. Only a settled gate is timed, so that every
  * measure finds its crossing, and flip_max_ns covers settled pairs only.
  let mid = (low + high)/2
  let flip_a = 1
  let flip_b = 1
  let settled_a = v(xstage.pga)[length(time) - 1] lt low + 0.1
  let settled_b = v(xstage.pgb)[length(time) - 1] gt high - 0.1
  if settled_a
    meas tran t_a when v(xstage.pga)=$&mid fall=1
    let flip_a = t_a
  else
    let failed = failed + 1
  end
  if settled_b
    meas tran t_b when v(xstage.pgb)=$&mid rise=1
    let flip_b = t_b
  else
    let failed = failed + 1
  end
  let flip_ns = max(flip_a, flip_b)*1e9
  if settled_a & settled_b
    let flip_max = max(flip_max, flip_ns)
  end

  *---- latch nodes past their rails
  let above = max(max(vecmax(v(xstage.lua)), vecmax(v(xstage.luab))), max(vecmax(v(xstage.lub)), vecmax(v(xstage.lubb)))) - high
  let below = low - min(min(vecmin(v(xstage.lua)), vecmin(v(xstage.luab))), min(vecmin(v(xstage.lub)), vecmin(v(xstage.lubb))))
  let overshoot = max(above, below)
  let overshoot_max = max(overshoot_max, overshoot)

  *---- static current over the last 50 ns
  * A latch caught between its states draws crowbar current, so only a
  * pair in which both gates settled enters the figure.
  meas tran i_low avg i(vmlo) from=150n to=200n
  meas tran i_phase avg i(vmphase) from=150n to=200n
  meas tran i_drive avg i(vmdrive) from=150n to=200n
  let from_v1 = (i_low + i_phase)*1e6
  let from_vout = i_drive*1e6
  if settled_a & settled_b
    let current_max = max(current_max, max(from_v1, from_vout))
  end
  let clamp_v = v(xstage.clamp)[length(time) - 1]

  echo "v1 $&low vout $&high: flip $&flip_ns ns, past rail $&overshoot V, clamp $&clamp_v V, static $&from_v1 uA from V1 and $&from_vout uA from VOUT"
  let run = run + 1
end

echo "missed_flips = $&failed"
echo "flip_max_ns = $&flip_max"
echo "latch_past_rail_max_v = $&overshoot_max"
echo "static_max_ua = $&current_max"
.endc
.end
