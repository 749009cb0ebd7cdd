* ==============================================================================
* tee_unequal.spice: unequal resistive tee with its optimum off 50 ohm
* ==============================================================================

* R1 = 10 ohm, R2 = 100 ohm, R3 = 40 ohm
.subckt lna rfin rfout vdd vss en lowgain iref
Rfirst  rfin  mid   10
Rshunt  mid   vss   100
Rsecond mid   rfout 40
.ends lna
