* lna_core, extracted by Magic
* ==============================================================================
* model_core.spice: small extracted core for the model's wiring tests
* ==============================================================================
.subckt lna_core rfin rfb rfout vdd vss en lowgain iref
X0 rfin vss cap_cmim l=18.4u w=18.4u
X1 xfollow_emitter rfout cap_cmim l=60u w=60u
X2 vdd col vss rppd l=4.2u w=10u
Cw0 base col 1f
Cw1 base vss 30f
Cw2 base xstep_fbbase 4f
Cw3 col vss 60f
Cw4 col xstep_loadsw 5f
Cw5 xfollow_emitter vss 200f
Cw6 rfb vss 20f
Cw7 rfout vss 40f
Cw8 xstep_fbbase xstep_fbsw 2f
Cw9 nsink vss 100f
Cw10 xgain_fbmid vss 7f
.ends lna_core
