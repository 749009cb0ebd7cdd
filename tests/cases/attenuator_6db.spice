* ==============================================================================
* attenuator_6db.spice: 6 dB matched pi attenuator in place of the LNA
* ==============================================================================

* 50 ohm pi: shunt 150.48 ohm, series 37.35 ohm
.subckt lna rfin rfout vdd vss en lowgain iref
Rshunt1 rfin  vss   150.48
Rseries rfin  rfout 37.35
Rshunt2 rfout vss   150.48
.ends lna
