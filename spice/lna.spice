* ==============================================================================
* lna.spice: core with the off-chip ladder coils
* ==============================================================================

.include coil.spice
.include lna_core.spice

.subckt lna rfin rfout vdd vss en lowgain iref

* ladder coils
XL1   rfin  vss  coil l=2.77n    ; shunt L1 from make design
XL2   rfin  rfb  coil l=1.80n    ; series L2, absorbs C_in at rfb

Xcore rfin rfb rfout vdd vss en lowgain iref lna_core

.ends lna
