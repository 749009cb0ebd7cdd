startup: bias start-up and settled gain with en tied high while the supply ramps
* ==============================================================================
* startup.sp: power-on with en high, settled 4.5 GHz gain
* ==============================================================================
* The supply ramps from 0 V over 1 us with en held at vdd through 1 kohm, so
* the bias servo must start from all-zero nodes without the enable edge. The
* -40 dBm tone starts at 1.5 us and runs for 10 ns.
*
* The step is left to the truncation-error control, so it is 1 ns while the
* supply ramps and under 8 ps once the tone runs. trtol=1 tightens that
* control: at the default of 7 the gain read 0.06 dB under a fixed 4 ps step,
* at 1 it reads within 0.01 dB.

.include $ROOT/spice/lna.spice

* supply and PTAT reference, both ramped from 0 V
Vdd    vdd    0  PWL(0 0 1u {vdd})
Vbench vbench 0  PWL(0 0 1u {vdd})
Bptat  pgate  0  I = 100u * (temper + 273.15) / 300.15 * min(1, time / 1u)
XMref  pgate pgate vbench vbench sg13_lv_pmos w=20u l=1u ng=4 m=1
XMout  iref  pgate vbench vbench sg13_lv_pmos w=20u l=1u ng=4 m=1

* control pins through 1 kohm
Ren   vdd en      1k
Rlg   lowgain 0   1k

* -40 dBm tone from 50 ohm after the ramp
Vtone src   0     SIN(0 6.3246m 4.5e9 1.5u)
Rsrc  src   rfin  50
Rload rfout 0     50
Cmix  rfout 0     150f

Xdut rfin rfout vdd 0 en lowgain iref lna

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vdd) v(xdut.xcore.col)
option trtol=1
tran 1n 1.51u uic

* Q1 bias as its load drop: the extracted core keeps no names for Q1's cells
let load = v(vdd) - v(xdut.xcore.col)
meas tran q1_load_v avg load from=1.4u to=1.5u

wrdata startup.txt v(rfout)
.endc
.end
