model_follower: follower into the mixer load
* ==============================================================================
* model_follower.sp: gain, input and output admittance of the follower
* ==============================================================================
* Run by lnameas.model. OPERATING_POINT stands for the node voltages of the
* gain-stage run. nsink comes from the bias cell, because the sink gates do
* not sit at AC ground in the core. The load hangs behind 10 nF, so the 1 uA
* that Iout puts into rfout reads Rout at DC; RUNS stands for one AC run a
* driven port.

.include $ROOT/benches/fixture.spice

OPERATING_POINT
.param ac_col = 0
.param ac_out = 0

* enabled through 1 kohm
Vens ens 0  {vdd}
Ren  ens en 1k

* col held at the stage's operating point
Vcol col 0 dc {v_col} ac {ac_col}

* the follower on a supply of its own, so its current reads alone
Vddf vddf 0 {vdd}
Xbias   iref en bias nsink vdd  0 lna_bias
Xfollow col rfout nsink en vddf 0 lna_follower

* mixer load and output injection
Iout   0     rfout dc 1u ac {ac_out}
Cblock rfout load  10n
Rload  load  0     50
Cmix   rfout 0     150f

.control
set wr_singlescale
set wr_vecnames

op
let idd_follower_a = -i(vddf)
let rout_ohm = v(rfout) / 1u
echo "idd_follower_a = $&idd_follower_a"
echo "rout_ohm = $&rout_ohm"

RUNS
.endc
.end
