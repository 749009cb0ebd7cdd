sp: S-parameters of the LNA in both gain modes
* ==============================================================================
* sp.sp: S-parameters 3.1 to 5.8 GHz, both gain modes
* ==============================================================================

.include $ROOT/spice/lna.spice
.include $ROOT/benches/fixture.spice

.param lg = 0

* control pins through 1 kohm
Ven       ens 0       {vdd}
Ren       ens en      1k
Vlowgain  lgs 0       {lg * vdd}
Rlowgain  lgs lowgain 1k

* ports are the terminations
Vin  rfin  0 dc 0 ac 1 portnum 1 z0 50
Vout rfout 0 dc 0 ac 0 portnum 2 z0 50
Cmix rfout 0 150f

Xdut rfin rfout vdd 0 en lowgain iref lna

.control
set wr_singlescale
set wr_vecnames

* 55 steps of 50 MHz put 4.5 GHz on point 28
sp lin 55 3.1e9 5.8e9 0
wrdata sp_hg.txt s_1_1 s_1_2 s_2_1 s_2_2
let s21_hg = db(s_2_1)
let s11_hg = db(s_1_1)
let s21_hg_min_db = vecmin(s21_hg)
let s11_hg_max_db = vecmax(s11_hg)
let s21_hg_4g5 = s21_hg[28]
echo "s21_hg_min_db = $&s21_hg_min_db"
echo "s11_hg_max_db = $&s11_hg_max_db"

alterparam lg = 1
reset
sp lin 55 3.1e9 5.8e9 0
wrdata sp_lg.txt s_1_1 s_1_2 s_2_1 s_2_2
let s21_lg = db(s_2_1)
let s11_lg = db(s_1_1)
let s11_lg_max_db = vecmax(s11_lg)
let step_db = sp1.s21_hg_4g5 - s21_lg[28]
echo "s11_lg_max_db = $&s11_lg_max_db"
echo "step_db = $&step_db"
.endc
.end
