budget: S21 cost of the DC path resistance budget, schematic only
* ==============================================================================
* budget.sp: wiring resistance budget of the core's DC paths
* ==============================================================================
* The resistances sit in the pins of the leaf cells, which the flat extraction
* does not keep, so this deck builds its own copy of the core and runs on the
* schematic (signoff sim --schematic). It judges no row.
*
* The budget resistors stand for metal (straps and via stacks), so they are
* plain SPICE resistors, noiseless in sp and without the kit's corner spread.
* ngspice raises a zero resistance to 1e-12 ohm with a warning.

.include $ROOT/spice/coil.spice
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------------------------
* Budget (ohm)
* ------------------------------------------------------------------------------
* Together the budgets must cost at most 0.2 dB of S21 at slow_hot. The vss pin
* is held to 0.1 ohm although its cost reads negative here: the sink's signal
* current returns through it against Q1's, and a layout that joins the two
* returns elsewhere leaves it a plain emitter resistance.

.param budget_emitter   = 0.05    ; Q1 emitter return (lna_gain vss), about 0.9 dB/ohm
.param budget_load      = 0.3     ; RL to vdd (lna_gain vdd), adds to RL
.param budget_collector = 0.3     ; Q2 collector (lna_follower vdd)
.param budget_sink      = 0.3     ; sink return (lna_follower vss)
.param budget_vddpin    = 0.3     ; core vdd pin
.param budget_vsspin    = 0.1     ; core vss pin, in Q1's emitter path

* path switches, set by the runs
.param on_emitter   = 0
.param on_load      = 0
.param on_collector = 0
.param on_sink      = 0
.param on_vddpin    = 0
.param on_vsspin    = 0

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

* ladder coils, grounded at the bench as in the lna level
XL1        rfin      0         coil l=2.77n
XL2        rfin      rfb       coil l=1.80n

* core
XC1        rfin      vsscore   cap_cmim w=18.4e-6 l=18.4e-6 m=1
Xgain      rfb       base      col      bias   gainvdd    gainvss    lna_gain
Xstep      base      col       lowgain  nsink  vddcore    vsscore    lna_step
Xfollow    col       rfout     nsink    en     followvdd  followvss  lna_follower
Xbias      iref      en        bias     nsink  vddcore    vsscore    lna_bias

* budget resistors, each written in the direction of its current
Rload      vddcore   gainvdd   {on_load * budget_load}
Rcollector vddcore   followvdd {on_collector * budget_collector}
Rvddpin    vdd       vddcore   {on_vddpin * budget_vddpin}
Remitter   gainvss   vsscore   {on_emitter * budget_emitter}
Rsink      followvss vsscore   {on_sink * budget_sink}
Rvsspin    vsscore   0         {on_vsspin * budget_vsspin}

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

* control pins through 1 kohm, high gain
Ven       ens 0       {vdd}
Ren       ens en      1k
Rlowgain  lowgain 0   1k

* ports are the terminations
Vin  rfin  0 dc 0 ac 1 portnum 1 z0 50
Vout rfout 0 dc 0 ac 0 portnum 2 z0 50
Cmix rfout 0 150f

.control

* Each run starts from destroy all, so a failed analysis leaves no vector for
* the figures after it. The zero figure is copied to the const plot, which
* destroy all keeps, so a failed zero run fails every cost as well.

* zero resistance
sp lin 55 3.1e9 5.8e9 0
let s21_hg_min_db = vecmin(db(s_2_1))
echo "s21_hg_min_db = $&s21_hg_min_db"
set run = $curplot
setplot const
let s21_zero_db = {$run}.s21_hg_min_db

* Msink1 stands for the four sink units. PSP's vsat is vds less vdss, the
* sink's margin in saturation.
destroy all
op
let q2_emitter_zero_v  = v(xfollow.emitter)
let sink_foot_zero_v   = v(xfollow.sinkfoot)
let sink_margin_zero_v = @n.xfollow.xmsink1.nsg13_lv_nmos[vsat]
echo "q2_emitter_zero_v = $&q2_emitter_zero_v"
echo "sink_foot_zero_v = $&sink_foot_zero_v"
echo "sink_margin_zero_v = $&sink_margin_zero_v"

* each path alone
foreach path emitter load collector sink vddpin vsspin
  alterparam on_$path = 1
  reset
  destroy all
  sp lin 55 3.1e9 5.8e9 0
  let cost = const.s21_zero_db - vecmin(db(s_2_1))
  echo "cost_{$path}_db = $&cost"
  alterparam on_$path = 0
end

* every path at once
foreach path emitter load collector sink vddpin vsspin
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
let q2_emitter_v  = v(xfollow.emitter)
let sink_foot_v   = v(xfollow.sinkfoot)
let sink_vdsat_v  = @n.xfollow.xmsink1.nsg13_lv_nmos[vdss]
let sink_margin_v = @n.xfollow.xmsink1.nsg13_lv_nmos[vsat]
echo "q2_emitter_v = $&q2_emitter_v"
echo "sink_foot_v = $&sink_foot_v"
echo "sink_vdsat_v = $&sink_vdsat_v"
echo "sink_margin_v = $&sink_margin_v"
foreach path emitter load collector sink vddpin vsspin
  let current = @r{$path}[i] * 1e3
  echo "i_{$path}_ma = $&current"
end
.endc
.end
