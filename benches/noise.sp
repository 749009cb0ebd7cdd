noise: noise figure from .noise in high gain
* ==============================================================================
* noise.sp: noise figure 3.1 to 5.8 GHz, high gain
* ==============================================================================

.include $ROOT/spice/lna.spice
.include $ROOT/benches/fixture.spice

* control pins through 1 kohm
Ven       ens 0       {vdd}
Ren       ens en      1k
Vlowgain  lgs 0       0
Rlowgain  lgs lowgain 1k

* Source and load are noiseless, so the source's 4kTR at 290 K is added by
* hand and the figure does not move with the bench temperature.
Vsrc  src   0     dc 0 ac 1
Rsrc  src   rfin  50 noisy=0
Rload rfout 0     50 noisy=0
Cmix  rfout 0     150f

Xdut rfin rfout vdd 0 en lowgain iref lna

.control
set wr_singlescale
set wr_vecnames

* 55 steps of 50 MHz put 4.5 GHz on point 28
noise v(rfout) Vsrc lin 55 3.1e9 5.8e9
setplot noise1
let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_hg_max_db = vecmax(nf)
let nf_hg_4g5_db = nf[28]
echo "nf_hg_max_db = $&nf_hg_max_db"
echo "nf_hg_4g5_db = $&nf_hg_4g5_db"
wrdata noise_hg.txt nf inoise_spectrum
.endc
.end
