power: supply power in both modes and off current after power-down
* ==============================================================================
* power.sp: supply power in both modes, off current
* ==============================================================================
* en rises at 5 ns, lowgain at 200 ns, en falls at 400 ns. The off current is
* read 2 us after that, once Cout has recharged through the follower. The iref
* pin still sinks the bench reference in power-down, and off_iref_ua shows it.

.include $ROOT/spice/lna.spice
.include $ROOT/benches/fixture.spice

* control pins through 1 kohm, 50 ps edges
Ven       ens 0       PULSE(0 {vdd} 5n 50p 50p 395n 10u)
Ren       ens en      1k
Vlowgain  lgs 0       PULSE(0 {vdd} 200n 50p 50p 10u 20u)
Rlowgain  lgs lowgain 1k

* 50 ohm source and mixer load
Rsrc  rfin  0 50
Rload rfout 0 50
Cmix  rfout 0 150f

Xdut rfin rfout vdd 0 en lowgain iref lna

.control
save vdd#branch viref#branch vdd xdut.xcore.col
tran 0.5n 2.5u 0 2n
let load = v(vdd) - v(xdut.xcore.col)
meas tran supply_hg avg i(Vdd)  from=150n to=200n
meas tran supply_lg avg i(Vdd)  from=350n to=400n
meas tran supply_off avg i(Vdd) from=2.45u to=2.5u
meas tran reference avg i(Viref) from=150n to=200n
meas tran reference_off avg i(Viref) from=2.45u to=2.5u
meas tran vdd_value avg v(vdd) from=150n to=200n
meas tran q1_load_v avg load from=150n to=200n

let hg_mw = vdd_value * (-supply_hg + reference) * 1e3
let lg_mw = vdd_value * (-supply_lg + reference) * 1e3
let off_ua = -supply_off * 1e6
let off_iref_ua = reference_off * 1e6
echo "hg_mw = $&hg_mw"
echo "lg_mw = $&lg_mw"
echo "off_ua = $&off_ua"
echo "off_iref_ua = $&off_iref_ua"
.endc
.end
