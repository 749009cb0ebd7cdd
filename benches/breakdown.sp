breakdown: every HBT and sg13_lv device through every state at 1.575 V
* ==============================================================================
* breakdown.sp: device voltages through every state with a tone
* ==============================================================================
* Run by lnameas.breakdown, which puts the cells ahead of this body and writes
* the probes and both sequences in place of RUNS, with the device names of the
* netlist served. A -10 dBm tone runs throughout both sequences.
*
* switched: power-down to 10 ns, en rises at 10 ns, lowgain rises at 50 ns
* and falls at 65 ns, en falls at 80 ns; power-down is judged from 100 ns.
* held: lowgain high from DC, en rises at 10 ns and falls at 50 ns; power-down
* is judged from 70 ns. lowgain falls at 40 ns, from settled low gain with en
* high, and rises again at 45 ns, so that power-down still sees it high.
*
* Each sequence is run again with avc1 = 0 in every HBT, so that the script
* can tell avalanche current from displacement current in the base.

.include $ROOT/benches/fixture.spice

.param held = 0

* control pins through 1 kohm, 50 ps edges
Ven       ens 0       PULSE(0 {vdd} 10n 50p 50p {70n - 30n * held} 1u)
Ren       ens en      1k
Vlowgain  lgs 0       PWL(0 {held * vdd} 40n {held * vdd} 40.05n 0 45n 0 45.05n {held * vdd}
+                      50n {held * vdd} 50.05n {vdd} 65.05n {vdd} 65.1n {held * vdd})
Rlowgain  lgs lowgain 1k

* -10 dBm tone from 50 ohm
Vtone src   0     SIN(0 0.2 4.5e9)
Rsrc  src   rfin  50
Rload rfout 0     50
Cmix  rfout 0     150f

Xdut rfin rfout vdd 0 en lowgain iref lna

.control
set wr_singlescale
set wr_vecnames
RUNS
.endc
.end
