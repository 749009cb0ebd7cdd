model_stage_noise: noise of the biased gain stage and step network at rfb
* ==============================================================================
* model_stage_noise.sp: input-referred noise at rfb, both modes
* ==============================================================================
* Run by lnameas.model. SOURCES stands for one noise run a mode and source
* impedance. The source network is noiseless, so the noise factor is
* 1 + inoise^2 / (4 k 290 Rs) for every source.

.include $ROOT/benches/fixture.spice

* source network: Rs, then Ls or Cs for the reactive impedances
.param rs = 50
.param ls = 1e-15
.param cs = 1
.param lg = 0

* control pins: enabled, lowgain through 1 kohm
Ven       en  0       {vdd}
Vlowgain  lgs 0       {lg * vdd}
Rlowgain  lgs lowgain 1k

Xbias iref en bias nsink vdd 0 lna_bias
Xgain rfb base col bias vdd 0 lna_gain
Xstep base col lowgain nsink vdd 0 lna_step

Vsrc src  0    dc 0 ac 1
Rsrc src  srcl {rs} noisy=0
Lsrc srcl srcc {ls}
Csrc srcc rfb  {cs}
Rrfb rfb  0    1g noisy=0

.control
SOURCES
.endc
.end
