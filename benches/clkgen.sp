clkgen block bench with stage-1 and booster loads
*------------------------------------------------------------------------------
* clkgen.sp  strobe, toggle timing and phase order of clkgen
*------------------------------------------------------------------------------
.include ../cells/clkgen.spice

*---- supply and clock
vdd     vdd       0  {vdd}
vclk    clk_src   0  pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
rclk    clk_src   clk  100

*---- enable, 50 % at 100 ns
ven     en_src    0  pulse(0 {vdd} 99.5n 1n 1n 2u 4u)
ren     en_src    en   1k

*---- comparator decisions
* PUMP moves 3 ns after a CLK edge, as a comparator output would. Decisions
* 0 to 3 fall before the enable and must not toggle, decisions 4 to 39 read
* 1 1 1 1 1 1 1 1 0 0 0 1 0 1 1 0 0 0 0 0 1 1 1 0 1 0 0 1 1 1 1 0 1 1 0 0.
vpump   pump_src  0  pwl(0n {vdd} 57.5n {vdd} 58.5n 0 82.5n 0 83.5n {vdd}
+ 307.5n {vdd} 308.5n 0 382.5n 0 383.5n {vdd} 407.5n {vdd} 408.5n 0
+ 432.5n 0 433.5n {vdd} 482.5n {vdd} 483.5n 0 607.5n 0 608.5n {vdd}
+ 682.5n {vdd} 683.5n 0 707.5n 0 708.5n {vdd} 732.5n {vdd} 733.5n 0
+ 782.5n 0 783.5n {vdd} 882.5n {vdd} 883.5n 0 907.5n 0 908.5n {vdd}
+ 957.5n {vdd} 958.5n 0)
rpump   pump_src  pump  1k

*---- device under test
xdut    clk en pump strobe cka1 ckb1 ga1 gb1 pa pb ga gb vdd 0  clkgen

*---- stage-1 flying capacitors
* Each top plate sits near the 3.2 V that stage 1 holds in regulation.
vfly    fly       0  3.2
xfly_a  top_a     cka1  sky130_fd_pr__cap_mim_m3_1  w=89.3 l=89.3
rfly_a  top_a     fly   50
cbot_a  cka1      0     0.12p
xfly_b  top_b     ckb1  sky130_fd_pr__cap_mim_m3_1  w=89.3 l=89.3
rfly_b  top_b     fly   50
cbot_b  ckb1      0     0.12p

*---- other loads
cga1    ga1       0  0.5p
cgb1    gb1       0  0.5p
cpa     pa        0  0.1p
cpb     pb        0  0.1p
cga     ga        0  0.1p
cgb     gb        0  0.1p
cstrobe strobe    0  0.1p

*---- defined start, phase high (GA and PA high)
.ic v(xdut.phase_master)={vdd} v(xdut.phase_slave)=0
+   v(xdut.enable_master)={vdd} v(xdut.enable_slave)=0

.control
set num_threads=1
save vdd clk en pump strobe cka1 ckb1 ga1 gb1 pa pb ga gb i(vdd) xdut.capture
tran 50p 1000n

let half = v(vdd)[0]/2
let low  = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9

*---- strobe width
meas tran strobe_w trig v(strobe) val=$&half rise=3 targ v(strobe) val=$&half fall=3
let strobe_high_ns = strobe_w*1e9

*---- supply current, idle over one CLK period before the enable and
* active over two periods that toggle at every decision
meas tran idle_avg avg i(vdd) from=20n to=70n
meas tran active_avg avg i(vdd) from=155n to=255n
let idle_ua = -idle_avg*1e6
let active_ua = -active_avg*1e6

*---- plate edge, 10 to 90 %
meas tran cka1_rise trig v(cka1) val=$&low rise=1 targ v(cka1) val=$&high rise=1
meas tran cka1_fall trig v(cka1) val=$&high fall=1 targ v(cka1) val=$&low fall=1
let edge_ns = 1e9*max(cka1_rise, cka1_fall)

*---- toggles seen at GA
let ga_high = v(ga) gt half
let upper = length(ga_high) - 1
let lower = upper - 1
let changes = abs(ga_high[1,$&upper] - ga_high[0,$&lower])
let toggles = floor(mean(changes)*length(changes) + 0.5)

*---- toggles expected from the pattern
* A decision counts when PUMP is high at its capture and EN was high at the
* last rising CLK edge.
let toggles_expected = 0
let decision = 0
while decision < 40
  let t_decision = 5e-9 + 25e-9*decision
  let t_pump = t_decision + 7e-9
  let t_enable = 5e-9 + 50e-9*floor(decision/2)
  meas tran pump_at find v(pump) at=$&t_pump
  meas tran en_at find v(en) at=$&t_enable
  if (pump_at gt half) and (en_at gt half)
    let toggles_expected = toggles_expected + 1
  end
  let decision = decision + 1
end

*---- timing of every toggle
let delay_max = 0
let step_min = 1
let step_max = 0
let number = 1
while number le toggles
  meas tran t_ga when v(ga)=$&half cross=$&number
  meas tran t_pa when v(pa)=$&half cross=$&number
  meas tran t_pb when v(pb)=$&half cross=$&number
  meas tran t_gb when v(gb)=$&half cross=$&number
  meas tran t_ga1 when v(ga1)=$&half cross=$&number
  meas tran t_cka1 when v(cka1)=$&half cross=$&number
  meas tran t_ckb1 when v(ckb1)=$&half cross=$&number
  meas tran t_gb1 when v(gb1)=$&half cross=$&number
  * odd toggles run A to B, even toggles B to A
  let odd = number - 2*floor(number/2)
  if odd
    let first = t_ga
    let steps = vector(6)
    let steps[0] = t_pa - t_ga
    let steps[1] = t_pb - t_pa
    let steps[2] = t_gb - t_pb
    let steps[3] = t_cka1 - t_ga1
    let steps[4] = t_ckb1 - t_cka1
    let steps[5] = t_gb1 - t_ckb1
  else
    let first = t_gb
    let steps = vector(6)
    let steps[0] = t_pb - t_gb
    let steps[1] = t_pa - t_pb
    let steps[2] = t_ga - t_pa
    let steps[3] = t_ckb1 - t_gb1
    let steps[4] = t_cka1 - t_ckb1
    let steps[5] = t_ga1 - t_cka1
  end
  let t_from = first - 20e-9
  meas tran t_clk when v(clk)=$&half cross=1 td=$&t_from
  let delay_max = max(delay_max, first - t_clk)
  let step_min = min(step_min, vecmin(steps))
  let step_max = max(step_max, vecmax(steps))
  let number = number + 1
end
let toggle_delay_ns = delay_max*1e9
let step_min_ns = step_min*1e9
let step_max_ns = step_max*1e9

*---- strobe and capture after the first enabled CLK edge
meas tran clk_t when v(clk)=$&half rise=1 td=100n
meas tran strobe_t when v(strobe)=$&half rise=1 td=100n
meas tran capture_t when v(xdut.capture)=$&half rise=1 td=100n
let strobe_delay_ns = (strobe_t - clk_t)*1e9
let capture_ns = (capture_t - clk_t)*1e9

echo "strobe_high_ns = $&strobe_high_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "capture_ns = $&capture_ns"
echo "toggle_delay_ns = $&toggle_delay_ns"
echo "step_min_ns = $&step_min_ns"
echo "step_max_ns = $&step_max_ns"
echo "edge_ns = $&edge_ns"
echo "toggles = $&toggles"
echo "toggles_expected = $&toggles_expected"
echo "idle_ua = $&idle_ua"
echo "active_ua = $&active_ua"
.endc

.end
