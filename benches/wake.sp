wake: output envelope from enable, both gain modes
* ==============================================================================
* wake.sp: 4.5 GHz envelope from enable, both gain modes
* ==============================================================================
* Each mode runs twice with the same tone: from power-down with en rising at
* 5 ns, and from the enabled operating point for the settled amplitude. Two
* more runs start enabled in one mode and toggle lowgain at 5 ns; each is
* named after the mode it ends in.

.include $ROOT/spice/lna.spice
.include $ROOT/benches/fixture.spice

.param lg     = 0
.param wake   = 1
.param toggle = 0

* control pins through 1 kohm, 50 ps edges
Ven       ens 0       PULSE({(1 - wake) * vdd} {vdd} 5n 50p 50p 1 2)
Ren       ens en      1k
Vlowgain  lgs 0       PULSE({lg * vdd} {(lg + toggle * (1 - 2 * lg)) * vdd} 5n 50p 50p 1 2)
Rlowgain  lgs lowgain 1k

* -40 dBm tone from 50 ohm
Vtone src   0     SIN(0 6.3246m 4.5e9)
Rsrc  src   rfin  50
Rload rfout 0     50
Cmix  rfout 0     150f

Xdut rfin rfout vdd 0 en lowgain iref lna

.control
set wr_singlescale
set wr_vecnames
save v(rfout)

tran 4p 250n 0 8p
wrdata wake_hg.txt v(rfout)
alterparam wake = 0
reset
tran 4p 30n 0 8p
wrdata settled_hg.txt v(rfout)

alterparam lg = 1
alterparam wake = 1
reset
tran 4p 250n 0 8p
wrdata wake_lg.txt v(rfout)
alterparam wake = 0
reset
tran 4p 30n 0 8p
wrdata settled_lg.txt v(rfout)

* mode changes from the enabled state
alterparam toggle = 1
reset
tran 4p 100n 0 8p
wrdata switch_hg.txt v(rfout)
alterparam lg = 0
reset
tran 4p 100n 0 8p
wrdata switch_lg.txt v(rfout)
.endc
.end
