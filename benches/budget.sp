budget: S21 and gain-step cost of the wiring resistance budget, schematic only
* ==============================================================================
* budget.sp: wiring resistance budget of the core's DC and signal paths
* ==============================================================================
* It judges no row. The noise figure's cost is benches/budget_noise.sp.

.include $ROOT/benches/budget_core.spice
.include $ROOT/benches/fixture.spice

.param lg = 0

Xdut rfin rfout vdd en lowgain iref 0 budgetcore

* control pins through 1 kohm
Ven       ens 0       {vdd}
Ren       ens en      1k
Vlowgain  lgs 0       {lg * vdd}
Rlowgain  lgs lowgain 1k

* ports are the terminations
Vin  rfin  0 dc 0 ac 1 portnum 1 z0 50
Vout rfout 0 dc 0 ac 0 portnum 2 z0 50
Cmix rfout 0 150f

.control

* Each run starts from destroy all, so a failed analysis leaves no vector for
* the figures after it. The zero figures are copied to the const plot, which
* destroy all keeps, so a failed zero run fails every cost as well.

* zero resistance, both modes
sp lin 55 3.1e9 5.8e9 0
let s21_hg_min_db = vecmin(db(s_2_1))
echo "s21_hg_min_db = $&s21_hg_min_db"
set run = $curplot
setplot const
let s21_zero_db = {$run}.s21_hg_min_db
let s21_zero_4g5_db = db({$run}.s_2_1[28])

destroy all
alterparam lg = 1
reset
sp lin 55 3.1e9 5.8e9 0
let step_db = const.s21_zero_4g5_db - db(s_2_1[28])
echo "step_db = $&step_db"
set run = $curplot
setplot const
let step_zero_db = {$run}.step_db
alterparam lg = 0

* Msink1 stands for the four sink units. PSP's vsat is vds less vdss, the
* sink's margin in saturation.
destroy all
reset
op
let q2_emitter_zero_v  = v(xdut.xfollow.emitter)
let sink_foot_zero_v   = v(xdut.xfollow.sinkfoot)
let sink_margin_zero_v = @n.xdut.xfollow.xmsink1.nsg13_lv_nmos[vsat]
echo "q2_emitter_zero_v = $&q2_emitter_zero_v"
echo "sink_foot_zero_v = $&sink_foot_zero_v"
echo "sink_margin_zero_v = $&sink_margin_zero_v"

* each DC path alone: S21 in high gain
foreach path emitter load collector sink vddpin vsspin
  alterparam on_$path = 1
  reset
  destroy all
  sp lin 55 3.1e9 5.8e9 0
  let cost = const.s21_zero_db - vecmin(db(s_2_1))
  echo "cost_{$path}_db = $&cost"
  alterparam on_$path = 0
end

* each signal path alone: S21 in high gain and the gain step
foreach path basefeed stepfb stepload
  alterparam on_$path = 1
  reset
  destroy all
  sp lin 55 3.1e9 5.8e9 0
  let cost = const.s21_zero_db - vecmin(db(s_2_1))
  echo "cost_{$path}_db = $&cost"
  set run = $curplot
  setplot const
  let s21_4g5_db = db({$run}.s_2_1[28])
  destroy all
  alterparam lg = 1
  reset
  sp lin 55 3.1e9 5.8e9 0
  let shift = const.s21_4g5_db - db(s_2_1[28]) - const.step_zero_db
  echo "step_shift_{$path}_db = $&shift"
  alterparam lg = 0
  alterparam on_$path = 0
end

* every path at once
foreach path emitter load collector sink vddpin vsspin basefeed stepfb stepload
  alterparam on_$path = 1
end
reset
destroy all
sp lin 55 3.1e9 5.8e9 0
let cost = const.s21_zero_db - vecmin(db(s_2_1))
echo "cost_all_db = $&cost"

* headroom and currents at budget
destroy all
op
let q2_emitter_v  = v(xdut.xfollow.emitter)
let sink_foot_v   = v(xdut.xfollow.sinkfoot)
let sink_vdsat_v  = @n.xdut.xfollow.xmsink1.nsg13_lv_nmos[vdss]
let sink_margin_v = @n.xdut.xfollow.xmsink1.nsg13_lv_nmos[vsat]
echo "q2_emitter_v = $&q2_emitter_v"
echo "sink_foot_v = $&sink_foot_v"
echo "sink_vdsat_v = $&sink_vdsat_v"
echo "sink_margin_v = $&sink_margin_v"
foreach path emitter load collector sink vddpin vsspin
  let current = @r.xdut.r{$path}[i] * 1e3
  echo "i_{$path}_ma = $&current"
end
.endc
.end
