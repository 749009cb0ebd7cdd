stability: S-parameters 0.1 to 50 GHz in both gain modes for mu
* ==============================================================================
* stability.sp: S-parameters 0.1 to 50 GHz, both gain modes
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
sp dec 40 0.1e9 50e9 0
wrdata stability_hg.txt s_1_1 s_1_2 s_2_1 s_2_2

alterparam lg = 1
reset
sp dec 40 0.1e9 50e9 0
wrdata stability_lg.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
