model_twotone: two tones 10 MHz apart at 4.5 GHz, low gain
* ==============================================================================
* model_twotone.sp: intermodulation of the fitted model
* ==============================================================================
* Run by lnameas.model for the fitted model; DUT stands for its instance and
* LEVELS for one transient a level. 200 ns is one period of the 5 MHz grid
* that holds both tones and both third-order products.

.include $ROOT/benches/fixture.spice

.param amplitude = 1m

* control pins through 1 kohm: enabled, low gain
Ven       ens 0       {vdd}
Ren       ens en      1k
Vlowgain  lgs 0       {vdd}
Rlowgain  lgs lowgain 1k

* two tones in series behind 50 ohm, mixer load
Vlower src   tone  dc 0 sin(0 {amplitude} 4.495e9)
Vupper tone  0     dc 0 sin(0 {amplitude} 4.505e9)
Rsrc   src   rfin  50
Rload  rfout 0     50
Cmix   rfout 0     150f

DUT rfin rfout vdd 0 en lowgain iref

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(rfout)
LEVELS
.endc
.end
