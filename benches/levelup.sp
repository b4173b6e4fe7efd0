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
* GA high asks for lua at the high rail and GB low for lub at VLO. Each
* latch starts the other way round, with its transfer gate at the wrong
* level. A transfer PMOS is off only with its gate at the higher of its
* flying node (V1 here) and VOUT, so that level is the high rail of every
* pair, VOUT below V1 included.
.ic v(xstage.lua)={v1}               v(xstage.luab)={max(v1, vout)}
+   v(xstage.lub)={max(v1, vout)}    v(xstage.lubb)={v1}
+   v(xstage.pga)={max(v1, vout)}    v(xstage.pgb)={v1}
+   v(xstage.fa)={v1}    v(xstage.fb)={v1}
+   v(xstage.gna)={v1}   v(xstage.gnb)={v1}
+   v(xstage.pwa)={v1}   v(xstage.pwb)={v1}

.options method=gear

.control
set num_threads=1
save v(vlo) v(vout) v(xstage.lua) v(xstage.luab) v(xstage.lub) v(xstage.lubb)
+    v(xstage.pga) v(xstage.pgb) v(xstage.clamp) i(vmlo) i(vmphase) i(vmdrive)

*---- rail pairs, V1 and VOUT
* The first puts VOUT below V1, as early in a start-up and after a long
* pause, and the second at V1, where VOUT overtakes it. The rest run from
* early start-up (VOUT - V1 = 0.5 V) to the top of the output range.
let v1_levels   = vector(9)
let vout_levels = vector(9)
let v1_levels[0] = 2.4
let vout_levels[0] = 1.0
let v1_levels[1] = 2.8
let vout_levels[1] = 2.8
let v1_levels[2] = 2.6
let vout_levels[2] = 3.1
let v1_levels[3] = 3.0
let vout_levels[3] = 3.5
let v1_levels[4] = 3.1
let vout_levels[4] = 4.1
let v1_levels[5] = 3.1
let vout_levels[5] = 4.6
let v1_levels[6] = 3.1
let vout_levels[6] = 5.5
let v1_levels[7] = 3.0
let vout_levels[7] = 5.7
let v1_levels[8] = 3.3
let vout_levels[8] = 5.7

*---- figures of each pair
* Flip times and currents start at the values of a failed pair (the whole
* record, 1 mA) and are written only from measures that succeed, so a
* failed measure never reads as a pass.
let failed = 0
let failed_small_span = 0
let overshoot_max = -1
let flips = vector(9)*0 + 200
let currents = vector(9)*0 + 1000

let run = 0
while run < 9
  let v1_level = v1_levels[run]
  let vout_level = vout_levels[run]
  alterparam v1 = $&v1_level
  alterparam vout = $&vout_level
  reset
  tran 10p 200n

  *---- settled transfer gates
  * The on gate must end within 0.1 V of VLO and the off gate no more than
  * 0.1 V under the high rail. A gate that misses, or a record cut short,
  * counts as a missed flip and as a flip of the whole record.
  let on_level = v1_level
  let off_level = max(v1_level, vout_level)
  let mid = (on_level + off_level)/2
  let whole = time[length(time) - 1] ge 199.9n
  let pga_end = v(xstage.pga)[length(time) - 1]
  let pgb_end = v(xstage.pgb)[length(time) - 1]
  let settled_a = whole & (abs(pga_end - on_level) le 0.1)
  let settled_b = whole & (pgb_end ge off_level - 0.1)

  *---- pairs that must flip at DC
  * Below about 1.5 V of span, near the sum of the NMOS and PMOS
  * thresholds, the latch does not regenerate at DC and the kicks set it at
  * every toggle. Those pairs are counted apart, and their static current
  * still enters the current figure. The margin keeps 4.6 - 3.1 V in.
  let required = vout_level - v1_level ge 1.49

  *---- flip times of both transfer gates
  * A settled gate from a wrong start more than 0.2 V away must cross the
  * middle of its span, so a measure that finds no crossing is an error.
  * Where VOUT is at or below V1 the two levels meet and nothing flips.
  if settled_a
    if off_level - on_level gt 0.2
      meas tran t_a when v(xstage.pga)=$&mid fall=1
      let flip_a = t_a
    else
      let flip_a = 0
    end
  else
    let flip_a = 200n
    if required
      let failed = failed + 1
    else
      let failed_small_span = failed_small_span + 1
    end
  end
  if settled_b
    if off_level - on_level gt 0.2
      meas tran t_b when v(xstage.pgb)=$&mid rise=1
      let flip_b = t_b
    else
      let flip_b = 0
    end
  else
    let flip_b = 200n
    if required
      let failed = failed + 1
    else
      let failed_small_span = failed_small_span + 1
    end
  end
  let flip_ns = max(flip_a, flip_b)*1e9
  if required
    let flips[$&run] = flip_ns
  else
    let flips[$&run] = 0
  end

  *---- latch nodes past their rails
  let above = max(max(vecmax(v(xstage.lua)), vecmax(v(xstage.luab))), max(vecmax(v(xstage.lub)), vecmax(v(xstage.lubb)))) - off_level
  let below = on_level - min(min(vecmin(v(xstage.lua)), vecmin(v(xstage.luab))), min(vecmin(v(xstage.lub)), vecmin(v(xstage.lubb))))
  let overshoot = max(above, below)
  let overshoot_max = max(overshoot_max, overshoot)

  *---- static current over the last 50 ns
  * Every pair enters, settled or not, because a latch caught between its
  * states draws crowbar current. A rail that takes current back counts by
  * its size, as with inverted rails, where V1 feeds VOUT through the latch.
  * A record cut short keeps its 1 mA, because ngspice averages over what
  * the record holds, without an error.
  meas tran i_low avg i(vmlo) from=150n to=200n
  meas tran i_phase avg i(vmphase) from=150n to=200n
  meas tran i_drive avg i(vmdrive) from=150n to=200n
  let from_v1 = (i_low + i_phase)*1e6
  let from_vout = i_drive*1e6
  if whole
    let currents[$&run] = max(abs(from_v1), abs(from_vout))
  end
  let clamp_v = v(xstage.clamp)[length(time) - 1]

  echo "v1 $&v1_level vout $&vout_level: pga $&pga_end V, pgb $&pgb_end V, flip $&flip_ns ns, past rail $&overshoot V, clamp $&clamp_v V, static $&from_v1 uA from V1 and $&from_vout uA from VOUT"
  let run = run + 1
end

let flip_max = vecmax(flips)
let current_max = vecmax(currents)
echo "missed_flips = $&failed"
echo "missed_flips_small_span = $&failed_small_span"
echo "flip_max_ns = $&flip_max"
echo "latch_past_rail_max_v = $&overshoot_max"
echo "static_max_ua = $&current_max"
.endc
.end
