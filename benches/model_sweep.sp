model_sweep: single-tone amplitude sweep at 4.5 GHz
* ==============================================================================
* model_sweep.sp: fundamental against level for the cubic term
* ==============================================================================
* Run by lnameas.model for the served cells and for the fitted model; DUT
* stands for the instance of either, and LEVELS for one transient a level.
* Every level starts from the enabled operating point, so the tone meets a
* settled bias and the bias is not left shifted by the level before.

.include $ROOT/benches/fixture.spice

.param lg = 1
.param amplitude = 1m

* control pins through 1 kohm, enabled
Ven       ens 0       {vdd}
Ren       ens en      1k
Vlowgain  lgs 0       {lg * vdd}
Rlowgain  lgs lowgain 1k

* 50 ohm source and mixer load
Vsrc  src   0     dc 0 sin(0 {amplitude} 4.5e9)
Rsrc  src   rfin  50
Rload rfout 0     50
Cmix  rfout 0     150f

DUT rfin rfout vdd 0 en lowgain iref

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(rfout)
LEVELS
.endc
.end
