budget_noise: noise-figure cost of the signal-path wiring budget, schematic only
* ==============================================================================
* budget_noise.sp: NF cost of the base feed and step-branch budgets
* ==============================================================================
* It judges no row. Source and load are noiseless, so the source's 4kTR at
* 290 K is added by hand.

.include $ROOT/benches/budget_core.spice
.include $ROOT/benches/fixture.spice

Xdut rfin rfout vdd en lowgain iref 0 budgetcore

* control pins through 1 kohm, high gain
Ven       ens 0       {vdd}
Ren       ens en      1k
Rlowgain  lowgain 0   1k

Vsrc  src   0     dc 0 ac 1
Rsrc  src   rfin  50 noisy=0
Rload rfout 0     50 noisy=0
Cmix  rfout 0     150f

.control

* zero resistance
noise v(rfout) Vsrc lin 55 3.1e9 5.8e9
setplot noise1
let nf_hg_max_db = vecmax(10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)))
echo "nf_hg_max_db = $&nf_hg_max_db"
setplot const
let nf_zero_db = noise1.nf_hg_max_db

* each signal path alone, then all three
foreach path basefeed stepfb stepload
  alterparam on_$path = 1
  reset
  destroy all
  noise v(rfout) Vsrc lin 55 3.1e9 5.8e9
  setplot noise1
  let cost = vecmax(10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))) - const.nf_zero_db
  echo "nf_cost_{$path}_db = $&cost"
  alterparam on_$path = 0
end
foreach path basefeed stepfb stepload
  alterparam on_$path = 1
end
reset
destroy all
noise v(rfout) Vsrc lin 55 3.1e9 5.8e9
setplot noise1
let cost = vecmax(10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))) - const.nf_zero_db
echo "nf_cost_all_db = $&cost"
.endc
.end
