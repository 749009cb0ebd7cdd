* ==============================================================================
* through.spice: a through in place of the LNA
* ==============================================================================

.subckt lna rfin rfout vdd vss en lowgain iref
Rthrough rfin rfout 1e-6
.ends lna
