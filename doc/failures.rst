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

What remains is edge overshoot of about 70 to 90 mV on devices whose gate
swings the full 1.575 V (the decode inverters, the follower driver, the load
switch and the servo's sense device at wake). The fast corners stay 8 to 13 mV
above the rating, so the figure is listed in signoff/pending.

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
