model_sp: S-parameters over the band and supply current in both gain modes
* ==============================================================================
* model_sp.sp: two-port over the band for the model fit
* ==============================================================================
* Run by lnameas.model for the served cells and for the fitted model; DUT
* stands for the instance of either. 55 steps of 50 MHz put 4.5 GHz on a point.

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

DUT rfin rfout vdd 0 en lowgain iref

.control
set wr_singlescale
set wr_vecnames

op
let idd_hg_a = -i(vdd)
let iref_hg_v = v(iref)
let iref_hg_a = i(viref)
echo "idd_hg_a = $&idd_hg_a"
echo "iref_hg_v = $&iref_hg_v"
echo "iref_hg_a = $&iref_hg_a"
sp lin 55 3.1e9 5.8e9 0
wrdata model_sp_hg.txt s_1_1 s_1_2 s_2_1 s_2_2

alterparam lg = 1
reset
op
let idd_lg_a = -i(vdd)
echo "idd_lg_a = $&idd_lg_a"
sp lin 55 3.1e9 5.8e9 0
wrdata model_sp_lg.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
