startup: bias start-up with en tied high while the supply ramps
* ==============================================================================
* startup.sp: power-on with en high, Q1 and sink currents
* ==============================================================================
* The supply ramps from 0 V over 1 us with en held at vdd through 1 kohm, so
* the bias servo must start from all-zero nodes without the enable edge.

.include $ROOT/spice/lna.spice

Vdd    vdd    0  PWL(0 0 1u {vdd})
Vbench vbench 0  PWL(0 0 1u {vdd})
Bptat  pgate  0  I = 100u * (temper + 273.15) / 300.15 * min(1, time / 1u)
XMref  pgate pgate vbench vbench sg13_lv_pmos w=20u l=1u ng=4 m=1
XMout  iref  pgate vbench vbench sg13_lv_pmos w=20u l=1u ng=4 m=1

Ren   vdd en      1k
Rlg   lowgain 0   1k
Rsrc  rfin  0     50
Rload rfout 0     50
Cmix  rfout 0     150f

Xdut rfin rfout vdd 0 en lowgain iref lna

.control
save @q.xdut.xcore.xgain.xq1a.qnpn13g2[ic] @q.xdut.xcore.xgain.xq1b.qnpn13g2[ic] @q.xdut.xcore.xgain.xq1c.qnpn13g2[ic]
tran 1n 2u uic
let q1 = @q.xdut.xcore.xgain.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xgain.xq1b.qnpn13g2[ic] + @q.xdut.xcore.xgain.xq1c.qnpn13g2[ic]
meas tran q1_start avg q1 from=1.9u to=2u
let startup_q1_ma = q1_start * 1e3
echo "startup_q1_ma = $&startup_q1_ma"
.endc
.end
