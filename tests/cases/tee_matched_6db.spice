* ==============================================================================
* tee_matched_6db.spice: matched 6 dB resistive tee in place of the LNA
* ==============================================================================

* R1 = R3 = 50/3 ohm, R2 = 200/3 ohm
.subckt lna rfin rfout vdd vss en lowgain iref
Rfirst  rfin  mid   16.6666667
Rshunt  mid   vss   66.6666667
Rsecond mid   rfout 16.6666667
.ends lna
