tobdoublerail stage 1 driven by clkgen, output held at four levels
*------------------------------------------------------------------------------
* stage1.sp  level-up flips and plate order of stage 1
*------------------------------------------------------------------------------
.include ../cells/clkgen.spice
.include ../cells/doubler.spice

*---- supply
vdd    vdd   0     {vdd}

*---- clock, 20 MHz through 100 Ohm
vclk   clks  0     pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
rclk   clks  clk   100

*---- enable and pump request, both held high
ven    ens   0     {vdd}
ren    ens   en    1k
rpump  ens   pump  1k

*---- clock generator
* PA, PB, GA and GB carry the booster inputs, about 15 fF each.
xclkgen clk en pump strobe cka1 ckb1 ga1 gb1 pa pb ga gb vdd 0  clkgen
cstrobe strobe 0   50f
cpa    pa    0     15f
cpb    pb    0     15f
cga    ga    0     15f
cgb    gb    0     15f

*---- stage under test
* vmout meters the transfer switches alone.
xstage vdd sout 0 vnh1 cka1 ckb1 ga1 gb1 vdd v1 0  doubler
+      cside=89.3 cup=6 cupb=6 wn=20 wp=40 wsel=10 cwell=5.5 kclamp=0.2

*---- NMOS gate level as in the top cell
xrht   v1    vnh1  0  sky130_fd_pr__res_high_po  w=0.35 l=820
xrhb   vnh1  vdd   0  sky130_fd_pr__res_high_po  w=0.35 l=180
xch    vnh1  0     sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2

*---- output held through 10 Ohm
* The reservoir is the top cell's V1 capacitor.
.param vheld = 3.0
xcv1   v1    0     sky130_fd_pr__cap_mim_m3_1  w=38.6 l=38.6
vmout  sout  v1    0
rhold  v1    vheld 10
vhold  vheld 0     {vheld}

*---- phase A lifted
.ic v(xclkgen.phase_master)={vdd} v(xclkgen.phase_slave)=0
+   v(xclkgen.enable_master)={vdd} v(xclkgen.enable_slave)=0
+   v(v1)={vheld} v(xstage.fa)={vheld} v(xstage.fb)={vdd}
+   v(xstage.gna)={vdd + 0.18*(vheld - vdd)} v(xstage.gnb)={vdd + 0.18*(vheld - vdd) + 0.93*vdd}
+   v(xstage.lua)={vheld} v(xstage.luab)=0 v(xstage.lub)=0 v(xstage.lubb)={vheld}

.options method=gear

.control
set num_threads=1
save v(vdd) v(ga1) v(gb1) v(cka1) v(ckb1) v(xstage.pga) v(xstage.pgb) i(vmout)
+    v(xstage.fa) v(xstage.fb) v(xstage.pwa) v(xstage.pwb)

let missed = 0
let reverse_max = 0
let delay_max = 0
let open_min = 1
let close_min = 1
let junction_max = -1

*---- held output levels
* The 1.7 V level stands for start-up, where every plate fall takes its
* flying node well below VIN before the opposite plate bootstraps the
* switch. It is the hardest case for the p-well coupling.
let levels = vector(4)
let levels[0] = 3.0
let levels[1] = 3.4
let levels[2] = 3.8
let levels[3] = 1.7

let run = 0
while run < 4
  let level = levels[run]
  alterparam vheld = $&level
  reset
  tran 0.1n 300n

  let half = v(vdd)[0]/2
  let mid = level/2
  let upper = length(v(ga1)) - 1
  let lower = upper - 1

  *---- edges of each gate phase and of its transfer gate
  let ga_high = v(ga1) gt half
  let gb_high = v(gb1) gt half
  let pga_high = v(xstage.pga) gt mid
  let pgb_high = v(xstage.pgb) gt mid
  let ga_edges = floor(length(ga_high)*mean(abs(ga_high[1,$&upper] - ga_high[0,$&lower])) + 0.5)
  let gb_edges = floor(length(gb_high)*mean(abs(gb_high[1,$&upper] - gb_high[0,$&lower])) + 0.5)
  let pga_edges = floor(length(pga_high)*mean(abs(pga_high[1,$&upper] - pga_high[0,$&lower])) + 0.5)
  let pgb_edges = floor(length(pgb_high)*mean(abs(pgb_high[1,$&upper] - pgb_high[0,$&lower])) + 0.5)
  let missed = missed + abs(ga_edges - pga_edges) + abs(gb_edges - pgb_edges)
  echo "v1 $&level: gate phase edges $&ga_edges $&gb_edges, transfer gate edges $&pga_edges $&pgb_edges"

  *---- charge back through the transfer switches after 50 ns
  * Only the 3.0 V level lies below the stage's open-circuit output at
  * slow_cold, so only there is the forward charge a packet.
  let current = i(vmout)*(time gt 50n)
  let forward = integ(current*(current gt 0))
  let reverse = integ(-current*(current lt 0))
  let reverse_pct = 100*reverse[$&upper]/forward[$&upper]
  if run eq 0
    let reverse_max = reverse_pct
  end
  echo "v1 $&level: reverse charge $&reverse_pct % of forward"

  *---- NMOS drain and source junctions after 50 ns
  let settled = time gt 50n
  let drain_a = vecmax((v(xstage.pwa) - v(xstage.fa))*settled - 1 + settled)
  let drain_b = vecmax((v(xstage.pwb) - v(xstage.fb))*settled - 1 + settled)
  let source_a = vecmax((v(xstage.pwa) - v(vdd))*settled - 1 + settled)
  let source_b = vecmax((v(xstage.pwb) - v(vdd))*settled - 1 + settled)
  let junction_max = max(junction_max, max(max(drain_a, drain_b), max(source_a, source_b)))
  echo "v1 $&level: drain junctions $&drain_a $&drain_b, source junctions $&source_a $&source_b"

  *---- delay and plate order of every toggle
  * A PMOS opens as its gate phase falls and its gate rises; its plate
  * must fall later. It closes as its gate falls, after its plate rose.
  let number = 1
  while number le floor(ga_edges/2)
    meas tran t_phase when v(ga1)=$&half fall=$&number
    meas tran t_open when v(xstage.pga)=$&mid rise=$&number
    meas tran t_plate when v(cka1)=$&half fall=$&number
    let delay_max = max(delay_max, t_open - t_phase)
    let open_min = min(open_min, t_plate - t_open)
    meas tran t_phase when v(ga1)=$&half rise=$&number
    meas tran t_close when v(xstage.pga)=$&mid fall=$&number
    meas tran t_plate when v(cka1)=$&half rise=$&number
    let delay_max = max(delay_max, t_close - t_phase)
    let close_min = min(close_min, t_close - t_plate)
    let number = number + 1
  end
  let number = 1
  while number le floor(gb_edges/2)
    meas tran t_phase when v(gb1)=$&half fall=$&number
    meas tran t_open when v(xstage.pgb)=$&mid rise=$&number
    meas tran t_plate when v(ckb1)=$&half fall=$&number
    let delay_max = max(delay_max, t_open - t_phase)
    let open_min = min(open_min, t_plate - t_open)
    meas tran t_phase when v(gb1)=$&half rise=$&number
    meas tran t_close when v(xstage.pgb)=$&mid fall=$&number
    meas tran t_plate when v(ckb1)=$&half rise=$&number
    let delay_max = max(delay_max, t_close - t_phase)
    let close_min = min(close_min, t_close - t_plate)
    let number = number + 1
  end
  let run = run + 1
end

let levelup_delay_ns = delay_max*1e9
let open_lead_ns = open_min*1e9
let close_lag_ns = close_min*1e9
echo "missed_flips = $&missed"
echo "reverse_3v0_pct = $&reverse_max"
echo "levelup_delay_ns = $&levelup_delay_ns"
echo "open_lead_ns = $&open_lead_ns"
echo "close_lag_ns = $&close_lag_ns"
echo "junction_fwd_max_v = $&junction_max"
.endc
.end
