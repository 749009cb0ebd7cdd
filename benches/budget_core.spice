* ==============================================================================
* budget_core.spice: core copy with the wiring budget resistors
* ==============================================================================
* The resistances sit in the pins of the leaf cells, which the flat extraction
* does not keep, so the budget benches build this copy of the core and run on
* the schematic (signoff sim --schematic).
*
* The budget resistors stand for metal (straps and via stacks), so they are
* plain SPICE resistors, noiseless and without the kit's corner spread. A path
* that is off keeps 0.1 mohm, because ngspice's 1e-12 ohm for a zero value in
* the base and step nets stops the operating point at slow_hot.
*
* A series element of a two-terminal branch may sit anywhere in it, so the
* signal paths are resistors in leaf-cell pins: lna_gain's rfb pin stands for
* the wiring between Cb's top plate and Q1's base, lna_step's base pin for the
* RFB branch (only CSB meets base in lna_step) and lna_step's vss pin for the
* RLS branch (MLS's source; the bleeds and the decode carry no signal).

.include $ROOT/spice/coil.spice

* ------------------------------------------------------------------------------
* Budget (ohm)
* ------------------------------------------------------------------------------
* The DC budgets together must cost at most 0.2 dB of S21 at slow_hot. The vss
* pin is held to 0.1 ohm although its cost reads negative here: the sink's
* signal current returns through it against Q1's, and a layout that joins the
* two returns elsewhere leaves it a plain emitter resistance. The base feed
* must cost at most 0.1 dB of S21 and of NF. Each step branch may carry 10 % of
* its resistor, which costs high gain nothing and moves the gain step by about
* 0.2 dB.

.param budget_emitter   = 0.05    ; Q1 emitter return (lna_gain vss), about 0.9 dB/ohm
.param budget_load      = 0.3     ; RL to vdd (lna_gain vdd), adds to RL
.param budget_collector = 0.3     ; Q2 collector (lna_follower vdd)
.param budget_sink      = 0.3     ; sink return (lna_follower vss)
.param budget_vddpin    = 0.3     ; core vdd pin
.param budget_vsspin    = 0.1     ; core vss pin, in Q1's emitter path
.param budget_basefeed  = 0.9     ; Cb's top plate to Q1's base, about 0.1 dB/ohm of S21 and NF
.param budget_stepfb    = 20      ; RFB branch, CSB to CSC, 10 % of RFB
.param budget_stepload  = 2.4     ; RLS branch, RLS to MLS's source, 10 % of RLS

* path switches, set by the runs
.param on_emitter   = 0
.param on_load      = 0
.param on_collector = 0
.param on_sink      = 0
.param on_vddpin    = 0
.param on_vsspin    = 0
.param on_basefeed  = 0
.param on_stepfb    = 0
.param on_stepload  = 0

* ------------------------------------------------------------------------------
* Amplifier with the ladder coils, grounded at vss as in the lna level
* ------------------------------------------------------------------------------

.subckt budgetcore rfin rfout vdd en lowgain iref vss
XL1        rfin      vss       coil l=2.77n
XL2        rfin      rfb       coil l=1.80n
XC1        rfin      vsscore   cap_cmim w=18.4e-6 l=18.4e-6 m=1
Xgain      gainrfb   base      col      bias   gainvdd    gainvss    lna_gain
Xstep      stepbase  col       lowgain  nsink  vddcore    stepvss    lna_step
Xfollow    col       rfout     nsink    en     followvdd  followvss  lna_follower
Xbias      iref      en        bias     nsink  vddcore    vsscore    lna_bias

* budget resistors, each written in the direction of its current
Rload      vddcore   gainvdd   {max(on_load * budget_load, 1e-4)}
Rcollector vddcore   followvdd {max(on_collector * budget_collector, 1e-4)}
Rvddpin    vdd       vddcore   {max(on_vddpin * budget_vddpin, 1e-4)}
Remitter   gainvss   vsscore   {max(on_emitter * budget_emitter, 1e-4)}
Rsink      followvss vsscore   {max(on_sink * budget_sink, 1e-4)}
Rvsspin    vsscore   vss       {max(on_vsspin * budget_vsspin, 1e-4)}
Rbasefeed  rfb       gainrfb   {max(on_basefeed * budget_basefeed, 1e-4)}
Rstepfb    base      stepbase  {max(on_stepfb * budget_stepfb, 1e-4)}
Rstepload  stepvss   vsscore   {max(on_stepload * budget_stepload, 1e-4)}
.ends budgetcore
