model_noise: noise at 4.5 GHz from several source impedances, high gain
* ==============================================================================
* model_noise.sp: noise parameters at 4.5 GHz for the model fit
* ==============================================================================
* Run by lnameas.model for the served cells and for the fitted model; DUT
* stands for the instance of either, and SOURCES for one noise run at each
* source impedance. The source network is noiseless, so the noise factor is
* 1 + inoise^2 / (4 k 290 Rs) for every source.

.include $ROOT/benches/fixture.spice

* source network: Rs, then Ls or Cs for the reactive impedances
.param rs = 50
.param ls = 1e-15
.param cs = 1

* control pins through 1 kohm: enabled, high gain
Ven       ens 0       {vdd}
Ren       ens en      1k
Vlowgain  lgs 0       0
Rlowgain  lgs lowgain 1k

Vsrc  src   0     dc 0 ac 1
Rsrc  src   srcl  {rs} noisy=0
Lsrc  srcl  srcc  {ls}
Csrc  srcc  rfin  {cs}
Rload rfout 0     50 noisy=0
Cmix  rfout 0     150f

DUT rfin rfout vdd 0 en lowgain iref

.control
SOURCES
.endc
.end
