==========================
cuyladder-lna datasheet
==========================

1 Description
=============

cuyladder-lna is a 3.1 to 5.8 GHz low-noise amplifier in IHP SG13G2 for the
receiver of an impulse-radar presence sensor. A single npn13G2
common-emitter stage (Q1) carries capacitive shunt-shunt feedback, CF in
series with RF, from collector to base. The feedback makes the input of the
stage look like a series RC, which a fourth-order LC ladder (shunt L1 with C1,
then series L2) absorbs into a wideband 50 ohm match. An emitter follower (Q2)
drives the mixer input, 50 ohm in parallel with 150 fF, through a MIM
coupling capacitor.

The gain is stepped down by 10 dB with the ``lowgain`` pin, which switches an
rppd feedback branch and an rppd load branch together on sg13_lv switches. The
amplifier is powered only during each radar frame and is within 1 dB of its
settled gain well inside 200 ns of ``en`` being asserted. There is no trim.

The block diagram is shown below.

.. code-block:: text

    rfin ──┬──L2──► rfb ─Cb─┬─ base ─┐                   col ─► Q2 follower ─Cout─┬─► rfout
           L1  C1           RB       Q1 (2 x npn13G2 Nx=10)  RL to vdd  sink ─┘    Rout   50R‖150f
           │   │            │        └── CF + RF ── col             ▲ foot switch (en)
          vss vss      lna_bias      lna_step: CSB─MFB─RFB─CSC base to col, RLS─CLS─MLS col to vss
    iref ─► lna_bias: reference at Q1's density, base-feed replica, servo, RC filter, sink mirror, power-down (en)

L1 (2.77 nH) and L2 (1.80 nH) are lumped coil models with a Q of 12 at
4.5 GHz and lie outside the drawn core. The core contains the four leaf cells
and C1. The cells are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Cell
     - View
     - Contents
   * - lna_gain
     - xschem/lna_gain.sch
     - Q1 (two npn13G2 Nx=10), CF 0.18 pF with RF 1.6 kohm, RL 57 ohm,
       Cb 2.4 pF, RB 1 kohm
   * - lna_step
     - xschem/lna_step.sch
     - feedback branch CSB, MFB, RFB 200 ohm, CSC; load branch RLS 24 ohm,
       CLS, MLS; bleeds; lowgain decode; MFB gate follower held by MFG and CFG
   * - lna_follower
     - xschem/lna_follower.sch
     - Q2 (three npn13G2 Nx=10), 60-unit NMOS sink on a foot switch,
       Cout 5.4 pF, Rout 1 kohm
   * - lna_bias
     - xschem/lna_bias.sch
     - Qref at 300 uA, replica 20 x (RB + Rfilter), servo driving ``bias``,
       RC filter, sink reference on ``nsink``, power-down
   * - lna_core
     - spice/lna_core.spice, layout/lna_core.tcl
     - the four leaf cells and C1, drawn
   * - lna
     - spice/lna.spice
     - lna_core with L1 and L2

2 Ports
=======

The ports of ``lna`` are listed in the table below. ``lna_core`` has the same
ports and, in addition, ``rfb``, the far end of L2.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Port
     - Type
     - Description
   * - rfin
     - RF in
     - 50 ohm input, node of L1, C1 and the near end of L2
   * - rfout
     - RF out
     - AC-coupled output into 50 ohm in parallel with 150 fF
   * - vdd
     - supply
     - 1.425 to 1.575 V
   * - vss
     - ground
     -
   * - en
     - CMOS in
     - high enables the amplifier; drives the sink foot switches (about
       0.4 pF)
   * - lowgain
     - CMOS in
     - high steps the gain down by 10 dB
   * - iref
     - current in
     - 100 uA at 27 C, proportional to absolute temperature, from a PMOS
       mirror; the pin sits at about 0.45 V

3 Operating conditions
======================

The amplifier is specified over the conditions in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Range
   * - Supply vdd
     - 1.425 to 1.575 V
   * - Temperature
     - -40 to 85 C
   * - Reference current iref
     - 100 uA at 27 C, PTAT (100 uA x T / 300.15 K), sunk from the pin by a
       PMOS mirror output
   * - Source
     - 50 ohm
   * - Load
     - 50 ohm in parallel with 150 fF, AC-coupled inside the IP
   * - Control pins en and lowgain
     - 0 V or vdd, driven through 1 kohm with 50 ps edges in the testbenches

Every result is judged at the five corners of the table below. Breakdown
figures are taken at 1.575 V at every corner and the off current at 85 C at
every corner. Mismatch is 16 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 22 16 18

   * - Corner
     - MOS
     - HBT
     - Resistors and MIM
     - vdd (V)
     - T (C)
   * - tt
     - tt
     - typical
     - typical
     - 1.5
     - 27
   * - slow_cold
     - ss
     - wcs
     - wcs
     - 1.425
     - -40
   * - slow_hot
     - ss
     - wcs
     - bcs
     - 1.425
     - 85
   * - fast_cold
     - ff
     - bcs
     - wcs
     - 1.575
     - -40
   * - fast_hot
     - ff
     - bcs
     - bcs
     - 1.575
     - 85

slow_hot and fast_cold cross the passives against the transistors, because
the gain, set by RL at a PTAT current, is lowest with slow transistors and low
resistance when hot, and highest with fast transistors and high resistance
when cold.

4 Results
=========

Unless a table says otherwise, every figure in this section is from the
extracted core (Magic extraction of ``layout/lna_core.tcl``, capacitance
only, with the lumped coils), simulated by ``signoff run signoff/lna.toml`` in
the CI run of 2026-12-24 (``.ci/run`` in a fresh clone with an empty HOME,
commit a5fb644). No figure in this section comes from the model. The limits
are the specification's.

4.1 High gain
-------------

The figures with ``lowgain`` low are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 11 8 9 9 9 9 17

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Mismatch (tt)
   * - S21, lowest 3.1 to 5.8 GHz (dB)
     - at least 14
     - 16.44
     - 15.96
     - 14.81
     - 18.02
     - 16.83
     - 15.87 to 16.82
   * - S11, highest 3.1 to 5.8 GHz (dB)
     - at most -8
     - -14.7
     - -14.4
     - -13.6
     - -15.8
     - -14.2
     - -16.06 to -11.70 (a)
   * - NF, highest 3.1 to 5.8 GHz (dB)
     - at most 4.5
     - 2.44
     - 2.11
     - 3.13
     - 1.77
     - 2.69
     -
   * - NF at 4.5 GHz, stretch (dB)
     - at most 3.0
     - 2.05
     -
     -
     -
     -
     -
   * - Wake to 1 dB of settled (ns)
     - at most 200
     - 28
     - 45
     - 26
     - 52
     - 24
     -
   * - Settled gain from enable at 4.5 GHz (dB)
     - at least 14
     - 17.52
     - 17.14
     - 15.87
     - 19.12
     - 17.79
     -
   * - Gain after a supply ramp with en high (dB)
     - at least 14
     - 17.56
     - 17.17
     - 15.90
     - 19.15
     - 17.82
     - 16.87 to 17.94
   * - Supply power (mW)
     - at most 25
     - 18.7
     -
     -
     -
     -
     -
   * - mu, lowest 0.1 to 50 GHz
     - above 1
     - 1.110
     - 1.103
     - 1.108
     - 1.101
     - 1.119
     -

(a) From ``signoff sim signoff/lna.toml sp noise stability wake`` on the
extracted core at commit 3fdf81b (section 4.5), which ran the same mismatch
samples. No row judges S11 under mismatch.

The lowest S21 (slow_hot) holds 0.81 dB of margin, short of the 1 dB aimed
for in the design.

4.2 Low gain
------------

The figures with ``lowgain`` high are given in the table below. The gain step
is S21 in high gain less S21 in low gain at 4.5 GHz.

.. list-table::
   :header-rows: 1
   :widths: 28 11 8 9 9 9 9 17

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Mismatch (tt)
   * - Gain step at 4.5 GHz (dB)
     - 8 to 12
     - 10.26
     - 9.69
     - 9.68
     - 10.61
     - 10.48
     - 10.06 to 10.44
   * - S11, highest 3.1 to 5.8 GHz (dB)
     - at most -8
     - -16.5
     - -17.3
     - -17.4
     - -15.2
     - -15.7
     - -17.08 to -15.64 (a)
   * - Wake to 1 dB of settled (ns)
     - at most 200
     - 29
     - 41
     - 27
     - 40
     - 23
     -
   * - mu, lowest 0.1 to 50 GHz
     - above 1
     - 1.110
     - 1.103
     - 1.116
     - 1.101
     - 1.119
     -

IIP3 in low gain is judged on the model (section 8) and has no figure yet.

4.3 Bias and power-down
-----------------------

The bias figures are given in the table below. The off current is taken at
85 C at every corner with ``en`` low and excludes iref.

.. list-table::
   :header-rows: 1
   :widths: 28 11 8 9 9 9 9 17

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Mismatch (tt)
   * - Bias servo phase margin (deg)
     - at least 45
     - 63.3
     - 69.3
     - 58.6
     - 70.6
     - 57.1
     -
   * - Off current at 85 C, stretch (uA)
     - at most 1
     - 0.17
     - 0.13
     - 0.11
     - 0.48
     - 0.47
     -

The collector currents of Q1 and Q2 come from the schematic, because the
extraction merges their parallel cells and keeps no names for probes. They
are given in the table below (``make currents``, schematic). The Q1 target is
6 mA x T / 300.15 K.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Current
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Q1 (mA)
     - 5.94
     - 4.45
     - 6.65
     - 4.99
     - 7.38
   * - Q1 target (mA)
     - 6.00
     - 4.66
     - 7.16
     - 4.66
     - 7.16
   * - Q2 (mA)
     - 5.84
     - 4.23
     - 6.65
     - 4.82
     - 7.35

Over 16 mismatch samples at tt, Q1 runs from 4.88 to 6.97 mA (-18% to +16%,
sigma 9.0%, ``signoff sim signoff/lna.toml currents --corner tt --samples 16
--schematic``). The kit draws the area of each npn13G2 instance with a 10%
spread whatever its Nx, and Qref is one instance.

4.4 Crossings
-------------

The crossings that the specification's ranges allow beyond the five corners
(ff at 1.425 V and 85 C, all slow at 85 C, all fast at -40 C, ss with bcs
passives at -40 C, ff with wcs passives at 85 C) meet every row. S21 there is
15.20 to 17.57 dB and NF at most 2.96 dB on the extracted core. The full
table is in the design review, section 5.

4.5 Plots
---------

The plots below are generated by ``doc/plot_datasheet.py`` (``make plots``)
from ``signoff sim signoff/lna.toml sp noise stability wake``, run on the
extracted core at commit 3fdf81b at the five corners. This is a working run,
not a sign-off. Its circuit and layout are those of the CI run above, and the
figures it printed equal those of sections 4.1 and 4.2 to the digits given
there. The script checks every curve against the figure that the same run
printed before it draws.

S21 from 3.1 to 5.8 GHz is shown below, high gain solid and low gain dashed
(extracted core, five corners).

.. image:: datasheet_s21.png

S11 over the same band is shown below, high gain solid and low gain dashed
(extracted core, five corners).

.. image:: datasheet_s11.png

The noise figure in high gain is shown below (``.noise`` on the extracted
core, source referred to 290 K, five corners).

.. image:: datasheet_nf.png

The envelope of the 4.5 GHz output after ``en`` rises is shown below for a
-40 dBm tone at tt (extracted core). The dotted lines mark the settled
amplitude and the wake time of each mode. The short pulse at 0 ns comes with
the ``en`` edge.

.. image:: datasheet_wake.png

mu from 0.1 to 50 GHz is shown below, high gain solid and low gain dashed
(extracted core, five corners).

.. image:: datasheet_mu.png

5 Modes and switching
=====================

The two control pins set the states in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - en
     - lowgain
     - State
   * - low
     - either
     - power-down; 0.11 to 0.48 uA from vdd at 85 C, iref excluded
   * - high
     - low
     - high gain; S21 at least 14.81 dB from 3.1 to 5.8 GHz over the corners
   * - high
     - high
     - low gain; 9.68 to 10.61 dB below high gain at 4.5 GHz over the corners

When ``en`` is asserted, the output of a -40 dBm tone at 4.5 GHz is within
1 dB of its settled amplitude after at most 52 ns in high gain and 41 ns in
low gain over the five corners (limit 200 ns). The settled amplitude is taken
from a second run that starts from the enabled operating point, so slow
settling cannot read as settled at the end of the record.

The switched feedback and load branches are DC-blocked by MIM capacitors, so
the operating point is the same in both modes and a mode change recharges no
coupling capacitor. The gain-step switch MFB has its gate driven by a source
follower that stops a threshold below vdd, and that gate (fbgate) is held in
both modes by CFG and the sink MFG.

With ``en`` held high while the supply ramps from 0 V, the amplifier starts
from all-zero nodes and settles to a high-gain gain of 15.90 to 19.15 dB over
the corners (16.87 to 17.94 dB over 16 mismatch samples at tt).

6 Breakdown and safe operation
==============================

Breakdown is judged at 1.575 V with a -10 dBm tone at 4.5 GHz through two
sequences. The switched sequence goes through power-down, enable, high gain,
low gain, a mode change and power-down again. The held sequence keeps
``lowgain`` high from DC through enable and power-down. The figures are given
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 10 12

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Highest HBT Vce (V)
     - at most 1.6
     - 1.591
     - 1.591
     - 1.590
     - 1.591
     - 1.591
   * - Avalanche loop, Iavl x R_base / VT
     - at most 0.1
     - 0.043
     - 0.035
     - 0.049
     - 0.037
     - 0.044
   * - Power-down Vbe of exposed HBTs (V)
     - at most 0.3
     - 0.207
     - 0.216
     - 0.203
     - 0.213
     - 0.200
   * - sg13_lv gate to channel (V)
     - at most 1.65
     - 1.625
     - 1.637
     - 1.626
     - 1.625
     - 1.635

The Vce limit of 1.6 V is the npn13G2 safe-operating limit of the kit's
model card. The highest Vce is set by Q1 while it is off, with the tone
coupled to its collector. While a device conducts, its highest Vce is 1.588
to 1.589 V. An exposed HBT is one whose Vce exceeds the minimum BVCEO of
1.4 V, and it must be held off in power-down. The avalanche figure is the
avalanche part of the base current, found by a second run with the model's
avalanche term off, times the DC resistance from the base to its driver, and
1 is the BVCER runaway point. The sg13_lv limit of 1.65 V between gate and
channel is from the process specification, section 2.1.

Input tones above -10 dBm and supplies above 1.575 V have not been
simulated.

7 Layout
========

The core is drawn in Magic by ``layout/lna_core.tcl`` and is shown below
(``doc/plot_layout.py``, ``make layout-png``). The coils are not part of the
core.

.. image:: lna_core_layout.png

The results of the layout checks in the same CI run (``signoff run
signoff/lna_core.toml``) are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - DRC, kit KLayout deck
     - zero errors
   * - LVS
     - match
   * - S21 of the extracted core, lowest in band (core_s21_hg)
     - 14.81 to 18.02 dB over the five corners (at least 14)
   * - Core area, coils excluded
     - 61758 um2 (0.062 mm2)
   * - Wiring capacitance from PEX
     - 1160 fF
   * - LU.b and wide-line spacing (``make rules``)
     - 12 rules, 0 violations

The drawing is about 511 um by 121 um (Magic's bounding box of lna_core in
``make layout`` at commit 3fdf81b). The devices are placed in one row below
a channel of Metal4 tracks, one track a net. The long resistors lie in a strip
above the channel, and the MIM capacitors stand on that strip, each over the
group it serves. Qref is placed between the two cells of Q1, and RB lies on
its replica Rreplica with the same width and direction, so that the replica
tracks the base feed it copies.
Wiring capacitance costs gain at the top of the band. It is mostly MIM bottom
plates and the npn cells' own metal.

8 Model
=======

This section is filled from the model bench. The Verilog-A model carries the
small-signal gain, the input-referred noise and a cubic nonlinearity of both
modes, fitted from runs of the extracted core at the same corner. Its IIP3 in
low gain (limit at least -14 dBm) and its S21 at 4.5 GHz against the extracted
core (limit 0.5 dB in each mode) are not built yet, and no model figure is
given here.

``doc/plot_datasheet.py`` also draws the low-gain compression curve of the
extracted core and the model, and the model's two-tone curve at 4.5 GHz, from
the model bench's tables at tt. Those plots will be added here when the
bench exists.

9 Planted faults
================

Each sign-off run applies the planted faults in the table below to a copy of
the project and requires the named check to fail.

.. list-table::
   :header-rows: 1
   :widths: 18 20 38 24

   * - Fault
     - Configuration
     - Slip
     - Caught by
   * - step_polarity
     - signoff/lna.toml
     - the second lowgain inverter takes lowgain instead of the first
       inverter's output, in the schematic and the layout script, so the
       gain-step switches close in high gain
     - row gain_step fails
   * - cf_undersized
     - signoff/lna_core.toml
     - CF drawn 10 um square in the layout script
     - LVS fails

Both faults were caught in the CI run of section 4. The second circuit fault,
one that must move a figure of the model, is not built yet.

10 Not covered
==============

The following are not covered by this datasheet or by the sign-off runs it
quotes:

- the model, its three rows (iip3_lg, model_hg and model_lg) and the second
  planted circuit fault, which are listed as open in signoff/pending;
- linearity of the transistors (IIP3 and compression are judged on the model
  only);
- noise in any analysis other than ``.noise``, because ngspice devices are
  silent in transient;
- resistance of the wiring, because the extraction is capacitance only;
- coils other than the lumped models with a Q of 12 at 4.5 GHz;
- mismatch at corners other than tt, and mismatch of NF, wake, mu and
  breakdown (mismatch is drawn on the sp and start-up benches);
- the Q1 and Q2 currents on the extracted core (schematic only);
- the wake time, start-up and servo margin at the crossings on the extracted
  core (schematic only, design review section 5);
- input tones above -10 dBm, and a differential version.

The changes to the architecture made during the first cut (two-cell Q1, foot
switches under the follower sink and its reference, an RC-delayed power-down
switch and the held MFB gate drive) were checked by the runs above but have
not been reviewed by a reviewer outside the change.
