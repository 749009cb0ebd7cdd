currents: Q1 and Q2 collector currents, schematic only
* ==============================================================================
* currents.sp: Q1 and Q2 collector currents, enabled, high gain
* ==============================================================================
* The extracted core keeps no names for the cells of Q1 and Q2, so this deck
* runs on the schematic (signoff sim --schematic) and judges no row.

.include $ROOT/spice/lna.spice
.include $ROOT/benches/fixture.spice

* control pins through 1 kohm, 50 ps edges
Ven       ens 0       PULSE(0 {vdd} 5n 50p 50p 1u 2u)
Ren       ens en      1k
Rlowgain  lowgain 0   1k

* 50 ohm source and mixer load
Rsrc  rfin  0 50
Rload rfout 0 50
Cmix  rfout 0 150f

Xdut rfin rfout vdd 0 en lowgain iref lna

.control
save @q.xdut.xcore.xgain.xq1a.qnpn13g2[ic] @q.xdut.xcore.xgain.xq1b.qnpn13g2[ic]
save @q.xdut.xcore.xfollow.xq2a.qnpn13g2[ic] @q.xdut.xcore.xfollow.xq2b.qnpn13g2[ic] @q.xdut.xcore.xfollow.xq2c.qnpn13g2[ic]
tran 0.5n 200n 0 2n
let q1_sum = @q.xdut.xcore.xgain.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xgain.xq1b.qnpn13g2[ic]
let q2_sum = @q.xdut.xcore.xfollow.xq2a.qnpn13g2[ic] + @q.xdut.xcore.xfollow.xq2b.qnpn13g2[ic] + @q.xdut.xcore.xfollow.xq2c.qnpn13g2[ic]
meas tran q1_current avg q1_sum from=150n to=200n
meas tran q2_current avg q2_sum from=150n to=200n
let q1_ma = q1_current * 1e3
let q2_ma = q2_current * 1e3
echo "q1_ma = $&q1_ma"
echo "q2_ma = $&q2_ma"
.endc
.end
