==============================
cuyladder-lna design failures
==============================

Each design failure met while building the amplifier is kept here with its
cause and fix. Figures are from the schematic unless stated, and each names
the run that produced it.

1 Gain stage
============

1.1 Six-instance Q1 short of gain and match
-------------------------------------------

The first cut used six npn13G2 Nx=10 (60 emitters, 0.1 mA each) so that the
bias reference (one Nx=1 at iref) sat at Q1's current density. At tt the
whole amplifier gave S21 of 12.5 dB at the band minimum, S11 of -8.8 dB in
high gain and 13.8 dB of settled gain at 4.5 GHz (signoff sim sp and wake,
tt, schematic).

Cause: the six devices carry 107 fF of Cmu, whose reactance at 5.8 GHz
(256 ohm) is below that of the 700 ohm RF branch. The feedback was then
mostly capacitive, so the transimpedance fell as 1/f and R_in at rfb was only
16 ohm, which a two-resonator ladder cannot bring to -10 dB.

Fix: Q1 was cut to three npn13G2 Nx=10 (30 emitters, rb about 4 ohm), with RF
raised to 1.2 kohm, CF 0.18 pF and Cb 2.4 pF. The bias reference now carries
twice iref to stay at Q1's density. The CI sign-off run gives 15.3 to 16.7 dB at
the band minimum and -11.8 dB or lower for S11 over the corners.

1.2 Low-gain base time constant over budget
-------------------------------------------

With the first-cut step network the base node time constant in low gain was
12.4 ns at tt and 14.6 ns at slow_cold against a 12 ns budget, because the
RFB blocks add to the Miller capacitance (harness AC run at 20 MHz). With the
smaller Q1 and CF it is 7.9 ns at tt and 9.2 ns at slow_cold.

1.3 First step network too weak
-------------------------------

RFB of 330 ohm and RLS of 30 ohm gave a step of only 7.2 dB at tt, because the
switch resistance and the series blocks add to each branch. RFB is 200 ohm and
RLS 20 ohm, for 9.6 to 10.7 dB over the corners.

1.4 Gain-step switch over its gate rating
-----------------------------------------

With a -10 dBm tone at 1.575 V, MFB saw 1.93 V between gate and channel at tt
(breakdown bench), above the 1.65 V rating. In high gain its drain node
followed the collector swing through CSC, and at turn-on and in low gain the
channel sat well below ground. Attempts so far:

1. MFB moved from the collector side of RFB to the base side, where the swing
   is smallest: 1.79 V at tt.
2. The second lowgain inverter's PMOS made narrow and long (1u/1u), so the
   switches close slowly: 1.70 V at tt, 1.69 to 1.75 V over the corners.
3. MFB's gate driven by an NMOS source follower, so it stops a threshold below
   vdd, and 0.3 pF on the switch gate node against the coupled collector
   swing: 1.645 V at tt, 1.641 to 1.663 V over the corners.

The 8 to 13 mV left at the fast corners was first put down to edge overshoot.
A run of the breakdown bench with lowgain held high from DC (fast_cold,
1.575 V, -10 dBm) showed the real cause: fbgate, MFB's gate, had no DC path
down in low gain, because MFD only sources. MFB's gate capacitance pumped it
with the tone to 1.714 V, and in high gain the tone pulled it to -83 mV
against the 1 um MFP.

4. fbgate is now held in both modes. CFG (0.3 pF, seven times MFB's gate
   capacitance) takes the tone off the node, MFG sinks 5 uA from MFD in low
   gain as a copy of the sink reference (so it is off in power-down), MFD is
   8 um for a smaller Vgs at that current, and MFP is 4 um. A 20 kohm resistor
   was tried first for the pull-down and drew 48 uA with lowgain high in
   power-down.

The held segments then showed three more cases, each mended:

5. The switch node dipped 80 mV below vss when lowgainb fell, coupled through
   MN2 and MP2 (MFD 1.655 V at the all-fast cold crossing). CSW is 0.6 pF.
   Slower first-inverter devices were tried and made lowgainb overshoot vdd
   (1.70 V), so they were not kept.
6. With the wider PMOS copy (section 3.7), pgate's fall at wake kicked the
   floating refcol 0.47 V below vss through Mpcopy's gate-drain capacitance,
   1.93 V across M1's gate and drain. A 0.3 pF capacitor on refcol cured the
   kick but cost the servo loop 15 to 20 degrees of phase margin, because
   refcol is not the loop's dominant node. Moffref is now released about
   12 ns after enable through 50 kohm and 0.2 pF, so refcol is held while
   pgate falls.
7. The tone across the closed load switch in low gain put MLS at 1.648 V at
   fast_cold. MLS is 72 um wide, which halves its drop.

8. On the extracted core the lowgain edge coupled through MP1 and MN1 (and the
   wiring beside them) kicked lowgainb to 1.658 V at tt and 1.676 V at
   slow_cold, the gate of MN2 and MFP against vss. A 0.1 pF MOS capacitor
   (MCLB) on lowgainb brought it to 1.625 and 1.637 V (breakdown bench,
   extracted, tt and slow_cold). Making MP2's gate larger instead gave only
   1.649 V at tt. The 1.637 V at slow_cold was later traced to Mpcopy at
   wake, not to lowgainb (section 3.9).

Schematic figures after changes 4 to 7, breakdown bench at 1.575 V (switched
and held sequences): 1.618 to 1.635 V over the five corners. The figure is now
the own row lv_gate_max in signoff/lna.toml.

1.5 Gain short of margin at the crossed slow corner
---------------------------------------------------

With slow_hot crossing bcs passives against ss MOS and wcs HBTs, S21 fell to
14.23 dB at 5.8 GHz and NF rose to 3.13 dB (signoff sim sp and noise,
schematic), with 15 fF of estimated wiring at the base and collector. Runs at
slow_hot with one library swapped to typical gave the shares of the loss:
0.8 dB from the HBT corner, 0.5 dB from the resistor corner (RL and RF at a
PTAT current) and 0.2 dB from temperature. Layout estimates of 45 fF on the
base, 65 fF on the collector and 120 fF on the follower emitter cost another
0.5 dB.

The feedback network's sheet dependence cannot be removed while RF is needed
for a flat response, so the gain was raised instead:

1. Q1 cut to two Nx=10 cells at 0.3 mA an emitter (18 fF less Cmu across the
   feedback): +0.5 dB at 5.8 GHz.
2. RL from 45 to 54 ohm, which the sink's headroom allowed (emitter 0.28 V at
   slow_cold): +0.3 to +0.5 dB.
3. A fourth sink unit (section 2.3): +0.2 dB.
4. RFB and RLS resized for the 10 dB step at the higher loop gain, and the
   ladder resized from the design equations.

S21 at slow_hot is 15.25 dB with the layout estimates (schematic, signoff sim
sp, all five corners 15.25 to 18.57 dB). The figure on the extracted core is
in the README.

1.6 Extracted wiring costs 1.4 dB at the band top
-------------------------------------------------

The first extraction of the drawn core gave 14.19 dB of S21 at slow_hot
(core_s21_hg, signoff run signoff/lna_core.toml), against 15.69 dB for the
schematic without wire loads, so the layout estimates of section 1.5 were a
third of the real cost. Runs of the sp bench with the wiring capacitance of
one net at a time left out of the extracted netlist gave the shares at
slow_hot: the off feedback-switch branch (fbbase, fbsw and fbcol) 0.49 dB,
col 0.42 dB, loadsw 0.22 dB, base 0.16 dB, and the follower emitter, rfout and
rfb 0.04 to 0.07 dB each. Three attempts were made:

1. Wiring: short drops for the switch-branch nets, the sink foot joined below
   the devices with no track, col between bias-only tracks and the base track
   beside its capacitors. This removed 265 fF of wiring (the emitter from
   293 to 126 fF) and moved S21 from 14.19 to 14.26 dB.
2. Ladder: L1 from 2.6 to 3.6 nH and L2 from 1.5 to 2.1 nH on the extracted
   core changed the lowest S21 by less than 0.1 dB, so the roll-off is in the
   stage and not in the match. Not kept.
3. RF from 1.2 to 1.6 kohm and RL from 54 to 57 ohm (emitter 0.275 V at
   slow_cold), with RFB and the ladder re-centred: 14.80 dB at slow_hot on the
   extracted core, with S11 at -13.6 dB or lower.

The extracted core holds 0.8 dB of margin at its worst corner, short of the
1 dB aimed for. What is left is mostly MIM bottom plates and the npn cells' own
metal.

2 Follower
==========

2.1 One small Q2 lost 4 dB
--------------------------

One npn13G2 Nx=3 gave -4.1 dB from col to rfout into 50 ohm in parallel with
150 fF (harness AC run, tt). Its emitter resistance (9.5 ohm) and 1/gm at the
high current density sat in series with the load. Three Nx=10 devices bring
the loss to 1.9 dB.

2.2 Coupling capacitor too small
--------------------------------

Cout of 3.5 pF cost 0.4 dB at 3.1 GHz. It is 5.4 pF (60 um square).

2.3 Fourth sink unit
--------------------

A fourth 150 um sink device lowers the follower's drive resistance and gives
0.2 dB at 5.8 GHz. Q2 runs at 5.9 mA at tt, and supply power is 18.7 mW at tt
(limit 25 mW).

3 Bias
======

3.1 Servo loop ringing
----------------------

The loop that keeps Q1's base current off iref first had 19 degrees of phase
margin. A 150 fF lead capacitor across the replica stopped the ringing but
left a 14 ns tail. A 14 fF lead capacitor gives 56 to 72 degrees with no tail
(loop broken at the sense input, five corners).

3.2 Gear integration silently ignored
-------------------------------------

``.options gear`` was not taken and the reference base current changed sign on
alternate time steps. ``method=gear`` is used instead.

3.3 Copy branch over-voltage at wake
------------------------------------

The first copy branch left its collector at vdd in power-down, so the device
was kicked to 1.593 V at wake (fast_hot, 1.575 V). A head switch and a
collector clamp brought the peak to 1.33 V.

3.4 Copy mirror high at fast_cold
---------------------------------

The NMOS copy of iref that feeds the 200 uA reference read up to 27% high at
fast_cold, because its drain sat much higher than the diode's. A cascode with
its own PTAT bias and a start-up device fixed it, and the PMOS copy is 7%
narrower to centre the remaining error.

3.5 Operating point lost at some corners
----------------------------------------

With a wake-boost device from the sense node to the mirror node, direct Newton
and gmin stepping from all-zero nodes ran into NaN at some corners and mismatch
draws of the whole amplifier, and every bench that hit it gave no figure
(signoff run). Solver options (rshunt, noopiter, gmin) and a nodeset only moved
the failures between decks, and a transient operating point gave a wrong
small-signal result (S21 0.7 dB low at tt). Removing the boost device fixed
the DC solution at every corner and sample. The wake at slow_cold is
49 ns.

3.6 Leakage mirrored into the drive node
----------------------------------------

The sense device's leakage was mirrored into the drive node in power-down
(0.39 uA at fast_hot). A tail switch on en and a stronger clamp on iref
brought the block to 95 nA.

3.7 Q1 current off its PTAT target
----------------------------------

Q1 was +9.7% at fast_cold and -7.4% at the new slow_hot. Op runs of each
mirror stage showed two causes. The NMOS copy's drain sat 55 mV below nsink at
slow_hot and 70 mV above it at fast_cold, because the cascode bias stack ran
at half of Mref's density in 2 um devices whose narrow-width threshold differs
from the 5 um fingers; at l=0.5u the copy moves 0.05% a millivolt. The stack
now has two 5 um fingers at Mref's density from a 50 uA copy, which holds the
copy within 2%. The PMOS copy moves with its Vds as well. At l=2u it held
within 1%, but it broke the servo loop (section 3.8), so it stays at l=0.5u.
Q1 is now within 7.1% of its target at every corner (currents bench, schematic).

Over 16 mismatch samples at tt, Q1 runs from 4.88 to 6.97 mA (-18% to +16%,
sigma 9.0%, currents bench, schematic, final sizes). On the earlier sizes the
start-up bench read 5.32 to 7.20 mA (sigma 9.5%), and two trials left the sigma unchanged: Qref as one
Nx=2 device at 600 uA (0.563 mA against 0.564 mA), and Mref and Mcopy at 16
times their area (0.575 mA). The kit's npn13G2 mismatch model draws each
instance's area with a 10% spread whatever its Nx, so Qref alone, one
instance against Q1's two, sets most of the spread. Several reference
instances would cut it at 0.3 mA each, which was not taken.

3.8 Servo loop positive below 1 MHz
-----------------------------------

With the PMOS copy at l=1u or 2u, the loop bench read the servo as positive
feedback below 1 MHz at tt and the fast corners (phase -180 degrees at
1 kHz). A DC step at the probe showed negative feedback, and the sign came
back with Qref's self-heating off or with Mpcopy at l=0.5u. Qref's
electrothermal output conductance (0.3 mA at 0.86 V) is negative, and only the
short-channel copy's output conductance outweighs it. The copy is l=0.5u, and
the margin is 51 to 62 degrees over the corners.

3.9 pgate undriven at wake
--------------------------

For about 5 ns after en rises nothing drives pgate. Moffpgate has turned off,
Mpdiode is off because pgate is still at vdd, and Mcascode does not conduct
until nsink has risen. Over that time cbias (through Mstart) and copydrain
rise and lift pgate above vdd through Mcascode. Moffref still holds refcol at
0 V (section 1.4, change 6), so Mpcopy takes the whole overshoot between gate
and drain. A transient of the held sequence on the extracted core at
slow_cold and 1.575 V put pgate at 1.636 V and Mpcopy's gate-drain at
1.637 V, 4 ns after en rose. That device, not lowgainb, set the breakdown
bench's slow_cold figure of 1.637 V.

Cpgate, a 0.3 pF MIM (14.1 um square) from pgate to vdd, holds the node while
it is undriven. It is placed among the bias capacitors, and the capacitors to
its right moved 18 um into the free space beside Cout, so the core area is
unchanged. Mpcopy's peak at wake is now 1.602 V at slow_cold and 1.590 V at
fast_hot (breakdown bench, extracted, 1.575 V). pgate falls later, which adds
2 ns to the wake at slow_cold (47 ns in high gain, wake bench, extracted). The
extra pole on the mirror gate costs the servo loop at most 0.4 degrees, for
56.7 to 70.4 degrees over the five corners (loop bench, extracted).

4 Power-down current
====================

4.1 Follower sink leakage
-------------------------

The stretch row off_current (1 uA at 85 C) read 1.4 to 18.5 uA, and 24.5 uA at
the fast corners with the fourth sink unit, nearly all subthreshold leakage of
the 600 um sink at zero Vgs. One attempt was made: an NMOS foot switch (240 um,
gate on en) under the sink's sources, with a 12 um foot switch at the same
current density under Mref and Mcopy so the mirror sees the same 5 mV drop. In
power-down the sink sources float up on their own leakage and the sink sits
below zero Vgs. The power bench reads 0.10 to 0.49 uA at 85 C over the five
corners (schematic), so the stretch row is met, and no row lost margin (Q2
current within 0.2% of its value without the switch).

5 Benches on the extracted core
===============================

5.1 Parallel cells lose their names
-----------------------------------

The extraction merges the parallel cells of Q1 and of Q2, and they come out as
X178 and so on, while a unique device such as Qref keeps a flattened name. The
power, start-up and breakdown benches probed Q1 and Q2 by their schematic
instance paths and gave no figure on the extracted core. The power and
start-up benches now judge Q1's bias by its load drop (q1_load_v), the
collector currents come from the schematic-only bench currents (`make
currents`), and the breakdown bench became a command that finds every HBT and
sg13_lv device in the served netlist by model and nets and refuses a netlist
whose device groups differ from the schematic's.

5.2 Loop probe not found after extraction
-----------------------------------------

Magic named M1's drain and source by geometry, so the extracted M1 had its
source on mirror and its drain on tail, and the loop command found no device
with its gate on refcol and its source on tail. The search now accepts either
channel order.

5.3 Breakdown run time
----------------------

On the extracted core the breakdown bench runs its four transients in about
12 minutes at most corners and up to 29 minutes at fast_hot (CI run, one
thread each), against 48 s on the schematic. The cost is the
extracted netlist's MOS fingers and 750 wiring capacitors. It is left as it
is, and the CI wall time in the README follows from it.


5.4 Settled low-gain edge not judged
------------------------------------

In the switched sequence lowgain is high for only 15 ns, so MP2 has charged
CSW only part of the way when lowgain falls (switch at 1.07 V and fbgate at
0.59 V at tt, against 1.5 V and about 1.0 V when settled). The held sequence
never dropped lowgain while the amplifier was enabled, so the normal mode
change from settled low gain was never judged. A transient with that edge on
the extracted core at fast_hot put MLS at 1.6367 V, above the bench's own
1.6351 V there. The held sequence now drops lowgain at 40 ns, 30 ns after
wake, and raises it again at 45 ns, ahead of en falling at 50 ns, so
power-down (judged from 70 ns) still sees lowgain high. The run length is
unchanged.

The figures of the breakdown bench on the extracted core, with Cpgate in
place (section 3.9, ``signoff sim`` at the five corners), are given in the
table below.

========= ========= ============ ============= =============
Corner    Gate (V)  Vce (V)      Off Vbe (V)   Avalanche
========= ========= ============ ============= =============
tt        1.624     1.591        0.207         0.043
slow_cold 1.629     1.591        0.216         0.035
slow_hot  1.628     1.590        0.204         0.050
fast_cold 1.616     1.591        0.213         0.037
fast_hot  1.637     1.591        0.200         0.045
========= ========= ============ ============= =============

The new edge sets the gate figure at all five corners: MLS at tt and fast_hot
(1.637 V against 1.635 V before), and MP2 and MN2 across lowgainb and switch
at the other three. The gate figure keeps 13 mV to the 1.65 V limit.

6 Model
=======

6.1 Noise lost its reactive term
--------------------------------

The first model wrote its 1 ohm noise node and its branches to ground
(``I(node) <+ V(node)``). In .noise, ngspice then dropped the reactive part of
every contribution that the node's voltage drives, so a model with a
correlation susceptance read the same noise as one without. A small module
with a capacitive cross term gave a flat output noise where it should rise
with frequency. Every branch of va/lna.va is now taken to vss, and the test
that runs the compiled model through six source impedances gives back its
Fmin, Rn and Yopt within 0.1%.

6.2 A 1 F short made .noise scatter
-----------------------------------

The noise decks used a 1 F capacitor as a short in the source network. The
input-referred noise then scattered by about 1e-3 from point to point, and the
noise-parameter fit failed above 16 GHz in the Touchstone runs. The short is
now 10 nF, and its reactance is kept in the source impedance.

6.3 A compressive cubic folds back
----------------------------------

With a negative a3 the cubic's output turns down beyond its peak, so the
model's fundamental fell above about -15 dBm in the two-tone plot and its
gain would reverse for a large blocker. The cubic now holds its output at the
peak beyond it, which keeps the curve continuous with a flat slope.

6.4 Second circuit fault
------------------------

Three slips were tried first on the schematic at tt with the model bench,
against an unfaulted IIP3 of -7.4 dBm:

1. MLS at 6 um in place of 72 um. IIP3 rose to -5.2 dBm: with less load
   shunted, Q1 keeps more loop gain, and the switch is not what limits
   linearity. On the extracted core this patch with 0.5 um fingers also gave
   a gain step of 1.1 dB against 9.4 dB on the schematic, so the layout script
   drew something other than the schematic. LVS was not run on it.
2. MLS's gate on fbgate or on nsink (part swing): -7.2 dBm, and no figure
   from the second, because the core's gain never fell 1 dB in the sweep and
   the bench then stopped. The compression point is now printed only where it
   is reached.
3. MFB at 5, 2 and 1 um, RFB ten times long, MFD's drain on nsink and its gate
   on lowgainb: -8.6 to -13.6 dBm, each following the low-gain S21.

The follower sink at l = 1 um and Qref at Nx = 2 (less Q1 current) moved IIP3
by less than 1 dB (-7.5 and -8.1 dBm). The fault kept is MP2's source on
nsink, which leaves both switches barely on, so low gain is within 0.6 dB of
high gain. On the extracted core it reads -13.2 dBm at tt and -16.1 dBm at
fast_cold, so the row fails at the cold corner. Low-gain IIP3 is set by Q1
under its feedback, and none of the slips tried in the step network took it
below that of high gain.

6.5 Feedback branch read at one frequency
-----------------------------------------

The first fit of the gain-stage run took the admittance across the stage at
4.5 GHz as CF + RF alone and read RF 394 ohm and CF 51 fF at tt, against the
1.6 kohm and 180 fF drawn, because Q1's Cmu lies in parallel with the branch.
The gain-stage runs now also read 3.2 and 5.8 GHz. The conductance at 4.5 and
5.8 GHz sets RF and CF, and Cmu takes the rest of the susceptance at 4.5 GHz.
The admittance at 4.5 GHz is kept exactly. On the schematic at tt the fit
reads RF 1572 ohm, CF 121.5 fF and Cmu 34.4 fF (model bench with
``--schematic`` on commit 022bba0, its wiring check turned off in a copy), and
on the extraction RF 1630 ohm and CF 117.6 fF. CF stays below the 180 fF drawn
because the fit places Cmu at the outer base, while most of Q1's collector
junction lies behind its base resistance, and the conductance of that path is
taken into RF + CF.

6.6 Pi elements of the step network and follower
------------------------------------------------

With the feedback switch off, the bleeds in the middle of the RFB branch give
the branch's transfer impedance a negative real part (-118 kohm at tt), so it
is not a resistor and a capacitor in series. In low gain the shunt left at the
base has a negative conductance (-0.19 mS), and the follower into its
capacitive load shows a negative input conductance (-0.23 mS). The fit first
refused all three. The off branch is now its capacitance alone (3.8 fF at
tt), which drops a few microsiemens across Q1, and the base shunt and the
follower's input keep their negative conductances, which RB and RL outweigh.

6.7 Follower with nsink held by a source
----------------------------------------

The model composed from the blocks read 0.29 dB (high gain) and 0.28 dB (low
gain) above the schematic core at tt. Node voltages of the core against the
model at 4.5 GHz agreed within 0.03 dB up to the collector, and the follower
gave 0.823 in the core against 0.848 in its own run. The follower run held
nsink and ``en`` at AC ground with ideal sources, whereas in the core the sink
gates hang on the bias cell's reference and ``en`` on 1 kohm. The follower
run now takes nsink from ``lna_bias`` and ``en`` through 1 kohm, and the model
meets the schematic core within 0.006 dB in both modes (model bench at tt with
``--schematic`` on commit 022bba0, its wiring check turned off in a copy).

6.8 Wiring inside the leaf cells
--------------------------------

With the wiring of the base, collector and emitter alone, the model read
0.33 dB (high gain) and 0.42 dB (low gain) above the extracted core at tt,
before the fix of section 6.7. The extraction also loads the step network's
own nets (fbbase, fbsw, fbcol, loadmid, loadsw), the follower's sink foot, the
node between RF and CF, and bias and nsink. Each block run now uses its leaf
cell with the wiring of its inner nets from the served extraction, and rfb
and rfout carry theirs in the model. After both fixes the errors at tt are
0.025 dB in high gain and 0.099 dB in low gain.

6.9 Two-point AC sweep
----------------------

The gain-stage runs were cut to 4.5 and 5.8 GHz with ``ac lin 2``, because the
3.2 GHz point is not used. ngspice ran one point only, at 4.5 GHz, and the
model bench stopped at the missing 5.8 GHz point. The runs keep three evenly
spaced points.

6.10 Model expanding where the core compresses
----------------------------------------------

After the low-gain sweep was taken to -10 dBm and a missing compression point
made the bench fail, the switch_supply fault was no longer caught: at
slow_hot the model bench stopped with "the gain never falls 1 dB in the
sweep", so row iip3_lg gave no value instead of failing (faults check of
``.ci/run`` on commit c5fe049). With the step switch half closed, the core's
distortion at the fundamental is mostly AM-PM: kappa read 15 - 164j per V^2,
and the magnitude fell by 0.43 dB from -35 to -22 dBm through its
fourth-order term. The model's cubic took |kappa| with the sign of the real
part, so it expanded by 8 dB at -10 dBm while the core compressed. The cubic
now takes the sign of the core's gain across the levels that set kappa; at
the five corners of the unfaulted core both signs agree, so no figure moved
(the sweeps of the same run, read again).

7 Build
=======

7.1 Fault builds racing in the kit's PCell library
--------------------------------------------------

A sign-off run of the lna configuration failed its faults check: the build of
switch_supply stopped with "Error parsing .../layout/lna_core.tcl: Traceback",
while step_polarity, built at the same time, passed. The kit's PCell library
writes each of its modules, preprocessed, to NAME_pre.py in the system's
temporary folder, imports it and deletes it; two npn_pcell.py runs at once
delete each other's file (FileNotFoundError on via_stack_code_pre.py, seen
once in eight paired runs here). The race depends on timing, so earlier runs
passed. npn_pcell.py now gives the library a temporary folder of its own
for the import. tests/test_layout.py starts eight runs at once on one TMPDIR:
without the fix it failed five times in five, with it it passed five times in
five. Magic kept only the first line of Python's report, so lna_core.tcl now
catches the failure and writes the whole of it to the log, which the Makefile
prints. .ci/run sets PYTHON_EXE to the Python it installs klayout into, so the
fault builds use the same one as the main build.

8 Drawn core for current
========================

8.1 One via cut on every supply path
------------------------------------

The first drawn core passed DRC, LVS and every row, yet Q1's 6 mA returned to
vss through one 0.19 um cut a level, about 27 to 34 ohm and 15 to 18 times
the cut's rating (SG13G2 Process Specification, section 2.15). Magic writes
each 0.4 x 0.32 um via box as one cut, and every supply pin met its Metal4
track through one such drop. The capacitance-only extraction of the sign-off
carries no wiring resistance, so no row could see it. The core was redrawn as
an RF floorplan with via arrays under every strap, and ``make rules`` now runs
lnameas/current_check.py, which judges every cut and line of the DC paths in
layout/current_paths.toml at fast_hot currents and sums each path's
resistance against its budget.

8.2 Base and collector tracks side by side
------------------------------------------

In the first RF floorplan the tracks of the north block (step network and
feedback) ran base-side and collector-side nets next to each other. Their
coupling is Miller-multiplied across Q1 and cost about 0.8 dB of S21 on the
extraction. The tracks are now ordered from the base side at the bottom to
the collector side at the top, with the supplies and control nets between
them.

8.3 Kit cell box inside its outline
-----------------------------------

Straps drawn from the npn13G2 cell's outline missed its bars, because Magic's
box of the kit cell lies 0.07 um inside the outline on every side. The cell
is now placed by that box, and its terminals are taken from it.

8.4 Current crowding read at corners and at an equipotential sink
-----------------------------------------------------------------

The first version of the current check held each sink terminal at one
potential and judged single grid cells. The sink foot then read above its
limit where the current turned into the terminal, and sharp inside corners of
straps read an unbounded density. A device draws its current evenly over its
fingers, so the check now feeds and draws device-terminal currents evenly by
area, and it averages the sheet current across the flow over 1 um of a line's
width, since section 2.15 rates a line by its width. Known-answer tests hold
both (R = Rs (L - 4a/3) / w for terminals of length a at the two ends of a
strap, and equal sink shares in either order).

8.5 Bias reference switch through one source column
---------------------------------------------------

Mrefsw's source met vss through a single column, which the check read at
1.25 times the rating of its cut for the 0.5 mA bound of the reference
branch. Mrefsw was split into four fingers (w 12, l 0.13, ng 4), and every
source column drops to the foot strip through Metal3 with a four-cut landing,
which brings the path to 0.32 of its rating.

8.6 Emitter links over the foot bars
------------------------------------

The two links that join Q1's emitter plate over the upper foot bar read 0.52
of their rating at 7.4 mA, above the limit of 0.5. They were widened to
3.5 um, after which the path read 0.07 of its worst rating (``make rules``
on commit d0a5a30).

8.7 Resistance extraction of the redrawn core
---------------------------------------------

On commit 0e5d6fa Magic's resistance extraction (``make rc``) read S21 of
13.32 dB at tt and 11.59 dB at slow_hot, with a 5.1 dB gain step. Its netlist
holds single resistors of 1e4 to 1e10 ohm, which were read as open straps,
and the extraction was set aside as a 'tool:' row of signoff/pending. Those
elements come from the star-mesh reduction and lie in parallel with
low-resistance paths. Solved as a network, the same extraction gave 44 ohm
from Cb's top plate to Q1's base and 40 to 60 ohm on each net of the step
network, which is what the figures showed (8.11).

8.8 Fault patches read as new files
-----------------------------------

After the redraw the fault patches were rewritten by hand with a zero blob
index (``index 0000000..0000000``). git apply takes such a patch, but GNU
patch, which the sign-off uses, reads it as the creation of
layout/lna_core.tcl, skips the hunk, and the fault build fails ("1 out of 1
hunk ignored" in the faults check of ``signoff run signoff/lna_core.toml`` on
commit d0a5a30). The patches were made again with git diff, which writes the
real indexes, and tests/test_faults.py now applies each with patch.

8.9 Port taken as the whole plate under its label
-------------------------------------------------

The current check held every polygon under a port label at 0 V. On the core
the vss and vdd labels sat on large TopMetal1 shapes, so the check read only
the climb from each device to TopMetal1 and never the run along it to the
port. Measured to the label, Q1's return was 0.064 to 0.069 ohm against its
budget of 0.05 (the check printed 0.026), and Q2's collector sat at its 0.3
ohm budget. The check now takes a 1 um square of metal at the label as the
pin. TopMetal1 was filled between Q1's strap and the vss plane, the vss port
was placed on Q1's strap and the vdd port between RL and Q2, which brings Q1's
return to 0.040 ohm and Q2's collector to 0.192 ohm at 85 C (``make rules``
on commit 0e5d6fa).

8.10 Sink return through finger stacks
--------------------------------------

Msw's 24 source columns each crossed Via1 to Via4 in a stack of 11 or 12
cuts, so no cluster on the sink return reached 19 cuts, although every cut
was at 0.07 of its rating. The source columns now drop to the plate over
Msw's ptap, whose arrays join them, and the sink return crosses Via1 to Via4
in clusters of 180 cuts (``make rules`` on commit 0e5d6fa).

8.11 Signal paths through one cut a level
-----------------------------------------

The base feed and the step network of the redrawn core were drawn with 0.2
to 0.6 um drops and one via cut a level, because the current check judged DC
paths only and the capacitance extraction carries no wiring resistance. On
the core of commit 739303e the check, extended to the signal paths (``make
rules`` on commit 21fefb8), read 43.2 ohm from Cb's top plate to Q1's base
bars, 292 ohm along the RFB branch (RFB is 200 ohm) and 169 ohm along the RLS
branch (RLS is 24 ohm), 64.5 ohm of it in the 0.4 um collector strap to RLS.
The configuration on the resistance extraction (``signoff run
signoff/lna_rc.toml`` on commit 21a719d) read S21 of 11.59 dB and NF of
6.09 dB at slow_hot and a gain step of 4.66 to 5.51 dB. The base feed now runs through
via arrays into a strap south of the vss plate, and the two step branches are
drawn by hand under their MIMs, each connection through via arrays
(commit 889f3aa). Three drawings were tried, each judged by the sp bench at
slow_hot.

#. A base strap of Metal1 and Metal2 under the vss plate with Metal3 to
   Metal5 south of it, a collector plate and TopMetal1 pad over the whole of
   Q1, and the switches drawn with a Metal3 plate over their columns. The
   resistance extraction read S21 of 13.23 dB, and the capacitance
   extraction lost 1 dB (14.06 dB against 15.02 dB), because the base
   carried 143.8 fF and the collector 106.6 fF of wiring against 41.6 and
   71.8 fF.
#. The strap wholly south of the vss plate, and the collector plate and pad
   only where their paths need them: base 84 fF, S21 14.33 dB.
#. Each switch with its sides' Metal2 over their own ends of the columns
   only, the collector pad moved off Cb and CSC raised 3 um: S21 14.77 dB.
   The plate over MFB's drains had raised fbbase to fbsw from 3.4 to 7.5 fF,
   across the off switch between base and collector, and the plate over
   MLS's sources had raised loadsw to vss from 31 to 54 fF, which the
   collector sees through RLS in high gain.

On commit 889f3aa the base feed reads 0.866 ohm (budget 0.9), the RFB branch
8.0 ohm (budget 20) and the RLS branch 2.25 ohm (budget 2.4) in ``make
rules``, and both configurations meet every row.

8.12 HBT terminals hung where a net starts
------------------------------------------

Magic's resistance extraction gives HBT terminals no resistance and hangs
them on the point where it starts a net. For the base that point was RB's
terminal behind the three contacts of its head, so the extraction put 6.6
ohm between Cb and Q1 that is not there. The collector failed to extract at
all ("Error in extracting node" in the extraction log), so none of its wiring
was counted. A plain label starts a net, so labels base, col and emitter now
sit at Q1's base column, Q1's collector plate and Q2's emitter plate. With
them the netlist of ``signoff run signoff/lna_rc.toml`` on commit 889f3aa,
solved as a network, reads 0.64 ohm from Cb to the base, against 0.87 ohm in
the own check, which also counts the kit cell's base bars.

