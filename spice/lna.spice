* ==============================================================================
* lna.spice: core with the off-chip ladder coils
* ==============================================================================

.include coil.spice
.include lna_core.spice

.subckt lna rfin rfout vdd vss en lowgain iref

* ladder coils
XL1   rfin  vss  coil l=2.6n
XL2   rfin  rfb  coil l=1.94n

Xcore rfin rfb rfout vdd vss en lowgain iref lna_core

.ends lna
