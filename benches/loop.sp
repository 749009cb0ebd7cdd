loop: bias servo loop gain inside the amplifier, Tian's method
* ==============================================================================
* loop.sp: bias servo loop gain, high gain, enabled
* ==============================================================================
* Run by lnameas.loop, which puts the cells ahead of this body and places the
* probe (Vloopbreak in series with the servo input gate, Iloopbreak into the
* driving net) in the cell that holds the gate; PROBE stands for that cell's
* instance path. The first sweep drives the series source, the second the
* shunt current source.

.include $ROOT/benches/fixture.spice

.param loop_voltage = 1
.param loop_current = 0

* control pins through 1 kohm: enabled, high gain
Ven       ens 0       {vdd}
Ren       ens en      1k
Vlowgain  lgs 0       0
Rlowgain  lgs lowgain 1k

* 50 ohm source and mixer load
Rsrc  rfin  0     50
Rload rfout 0     50
Cmix  rfout 0     150f

Xdut rfin rfout vdd 0 en lowgain iref lna

.control
set wr_singlescale
set wr_vecnames
save v(PROBE.loopbreak) i(v.PROBE.vloopbreak) v(vdd) v(xdut.xcore.col)

op
let q1_load_v = v(vdd) - v(xdut.xcore.col)
echo "q1_load_v = $&q1_load_v"

ac dec 20 1k 100g
wrdata loop_voltage.txt v(PROBE.loopbreak) i(v.PROBE.vloopbreak)

alterparam loop_voltage = 0
alterparam loop_current = 1
reset
ac dec 20 1k 100g
wrdata loop_current.txt v(PROBE.loopbreak) i(v.PROBE.vloopbreak)
.endc
.end
