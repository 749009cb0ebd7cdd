* ==============================================================================
* lna_core.spice: drawn core, four leaf cells and C1
* ==============================================================================

.subckt lna_core rfin rfb rfout vdd vss en lowgain iref

* ladder shunt capacitor
XC1     rfin  vss   cap_cmim w=18.4e-6 l=18.4e-6 m=1    ; 0.52 pF from make design

* leaf cells
Xgain   rfb   base  col   bias  vdd  vss  lna_gain
Xstep   base  col   lowgain nsink vdd  vss  lna_step
Xfollow col   rfout nsink en vdd   vss     lna_follower
Xbias   iref  en    bias  nsink vdd  vss  lna_bias

.ends lna_core
