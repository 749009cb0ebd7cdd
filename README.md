# cuyladder-lna

cuyladder-lna is a 3.1 to 5.8 GHz low-noise amplifier IP in IHP SG13G2 for the receiver of an impulse-radar presence
sensor. One npn13G2 common-emitter stage carries capacitive shunt-shunt feedback (CF in series with RF) from collector
to base, which makes its input look like a series RC. A fourth-order LC ladder (shunt L1 and C1, series L2) absorbs that
RC into a wideband 50 ohm match. An emitter follower drives the mixer stand-in (50 ohm in parallel with 150 fF) through
a MIM coupling capacitor. The `lowgain` pin steps the gain down by 10 dB, and the `en` pin powers the amplifier for
each radar frame, within 200 ns.

## 1 Block diagram

```
 rfin ──┬──L2──► rfb ─Cb─┬─ base ─┐                   col ─► Q2 follower ─Cout─┬─► rfout
        L1  C1           RB       Q1 (3 x npn13G2 Nx=10)  RL to vdd  sink ─┘    Rout   50R‖150f
        │   │            │        └── CF + RF ── col             ▲
       vss vss      lna_bias      lna_step: CSB─MFB─RFB─CSC base to col, RLS─CLS─MLS col to vss
 iref ─► lna_bias: reference at Q1's density, base-feed replica, servo, RC filter, sink mirror, power-down (en)
```

The coils L1 (2.37 nH) and L2 (1.96 nH) are lumped models with a Q of 12 at 4.5 GHz (`spice/coil.spice`) and lie
outside the core. The core (`spice/lna_core.spice`) holds the four leaf cells and C1.

| Cell | View | Contents |
|---|---|---|
| lna_gain | xschem/lna_gain.sch | Q1 (three npn13G2 Nx=10), CF 0.18 pF with RF 1.2 kohm, RL 45 ohm, Cb 2.4 pF, RB 1 kohm |
| lna_step | xschem/lna_step.sch | feedback branch CSB, MFB, RFB 200 ohm, CSC; load branch RLS 20 ohm, CLS, MLS; bleeds; lowgain decode; follower drive of MFB's gate |
| lna_follower | xschem/lna_follower.sch | Q2 (three npn13G2 Nx=10), 45-unit NMOS sink, Cout 5.4 pF, Rout 1 kohm |
| lna_bias | xschem/lna_bias.sch (typed out by xschem/lna_bias_sch.py) | Qref at 200 uA, replica 30 x (RB + Rfilter), servo driving `bias`, RC filter, sink reference on `nsink`, power-down |
| lna_core | spice/lna_core.spice | the four leaves and C1 |
| lna | spice/lna.spice | lna_core with L1 and L2 |

The ports of `lna` are listed below.

| Port | Type | Description |
|---|---|---|
| rfin | RF in | 50 ohm input |
| rfout | RF out | AC-coupled output into 50 ohm in parallel with 150 fF |
| vdd | supply | 1.425 to 1.575 V |
| vss | ground | |
| en | CMOS in | high enables the amplifier |
| lowgain | CMOS in | high steps the gain down by 10 dB |
| iref | current in | 100 uA at 27 C, PTAT, from a PMOS mirror; the pin sits at about 0.45 V |

## 2 Results

Every figure below is from the schematic (xschem netlists with estimated wire loads, no layout), simulated by
`signoff run signoff/lna.toml` in the CI run of 2026-12-24 (`.ci/run` in a fresh clone) with the five corners of the specification: tt (1.5 V, 27 C), slow_cold
(ss, 1.425 V, -40 C), slow_hot (ss, 1.425 V, 85 C), fast_cold (ff, 1.575 V, -40 C) and fast_hot (ff, 1.575 V, 85 C).
Breakdown figures are at 1.575 V at every corner, and the off current at 85 C at every corner. Mismatch is 16 fixed-seed
samples at tt. No figure comes from the model or from an extracted layout, because neither exists yet.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Mismatch (tt) |
|---|---|---|---|---|---|---|---|
| S21 high gain, lowest in band (dB) | at least 14 | 16.0 | 15.8 | 15.3 | 16.7 | 16.2 | 15.6 to 16.4 |
| Gain step at 4.5 GHz (dB) | 8 to 12 | 10.3 | 10.0 | 9.6 | 10.7 | 10.3 | 9.9 to 10.4 |
| S11 high gain, highest in band (dB) | at most -8 | -13.1 | -12.4 | -12.4 | -14.2 | -14.1 | |
| S11 low gain, highest in band (dB) | at most -8 | -13.4 | -14.1 | -14.2 | -11.8 | -12.2 | |
| NF high gain, highest in band (dB) | at most 4.5 | 2.47 | 2.08 | 2.94 | 1.95 | 2.77 | |
| NF high gain at 4.5 GHz, stretch (dB) | at most 3.0 | 2.06 | | | | | |
| Wake to 1 dB, high gain (ns) | at most 200 | 36 | 49 | 34 | 37 | 28 | |
| Wake to 1 dB, low gain (ns) | at most 200 | 32 | 44 | 33 | 32 | 25 | |
| Settled gain from enable at 4.5 GHz (dB) | at least 14 | 16.7 | 16.6 | 16.2 | 17.2 | 16.8 | |
| Supply power, high gain (mW) | at most 25 | 16.6 | | | | | |
| Off current at 85 C, stretch (uA) | at most 1 | 5.4 | 1.4 | 1.4 | 18.5 | 18.5 | |
| mu, high gain, 0.1 to 50 GHz | above 1 | 1.11 | 1.10 | 1.10 | 1.12 | 1.12 | |
| mu, low gain, 0.1 to 50 GHz | above 1 | 1.11 | 1.10 | 1.10 | 1.12 | 1.12 | |
| Highest HBT Vce at 1.575 V (V) | at most 1.6 | 1.589 | 1.591 | 1.590 | 1.588 | 1.588 | |
| Avalanche loop, -Ib R_base / VT | at most 0.1 | 0.015 | 0.047 | 0.002 | 0.046 | 0.019 | |
| Power-down Vbe of exposed HBTs (V) | at most 0.3 | 0.20 | 0.21 | 0.21 | 0.19 | 0.19 | |
| IIP3 low gain, model (dBm) | at least -14 | not built | | | | | |
| Model S21 error, both modes (dB) | at most 0.5 | not built | | | | | |

The power bench also prints the collector currents, here from `signoff sim signoff/lna.toml power --corner C` at each
corner's own temperature (schematic). The Q1 target is 6 mA x T/300.15 K.

| Current | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Q1 (mA) | 5.96 | 4.49 | 6.63 | 5.11 | 7.39 |
| Q1 target (mA) | 6.00 | 4.66 | 7.16 | 4.66 | 7.16 |
| Q2 (mA) | 4.53 | 3.26 | 5.03 | 3.81 | 5.72 |
| Supply power, high gain (mW) | 16.6 | 11.7 | 17.5 | 14.8 | 21.7 |

Figures that are printed but not rows of the specification:

| Figure | Value | Run |
|---|---|---|
| Largest sg13_lv gate-to-channel voltage | 1.645 (tt), 1.648 (slow_cold), 1.641 (slow_hot), 1.658 (fast_cold), 1.663 V (fast_hot); the fast corners are above the 1.65 V rating (listed in signoff/pending) | breakdown bench, CI sign-off run, schematic |
| Q1 current after a 1 us supply ramp with en high | 5.96 mA at tt, 4.49 to 7.39 mA over the corners, 5.26 to 6.98 mA over 16 mismatch samples | `make startup`, schematic, outside CI |

The planted fault `step_polarity` (tests/faults/step_polarity.patch, the gain-step switches driven with the wrong
polarity) fails row gain_step, as it must.

## 3 Getting started

On a fresh machine of this kind (ngspice 45, xschem, the IHP SG13G2 kit in $PDK_ROOT and `signoff` on the path),
one command installs the Python packages, builds the netlists, runs the tests and the whole sign-off:

    bash .ci/run

The tests alone, after the netlists are built:

    make test

`make design` prints the first-cut sizes from the design equations, `make signoff` runs the sign-off, and
`make startup` runs the power-on bench at every corner. `make rules` measures LU.b (every N+ area outside an NWell
within 20 um of a substrate tie) and the wide-line spacing of Metal1 to Metal5 and TopMetal2 on the drawn core
(build/layout/lna_core.gds) with the project's own script, and fails when the GDS is missing. While working, one bench runs at one corner with
`signoff sim signoff/lna.toml BENCH --corner tt`.

## 4 Sign-off

`signoff` is a tool the project needs and does not contain. `signoff run signoff/lna.toml` simulates every bench at
every corner and mismatch sample, compares the rows with the locked limits in signoff/lna.limits.toml, and plants the
faults. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending, which CI prints, and SIGNOFF FAIL or ERROR fails CI. The verdict today is SIGNOFF OPEN.

## 5 Run times

CI ran for 58 s of wall time (5 min 50 s of CPU) on 8 cores, `.ci/run` in a fresh clone with an empty HOME and the Python packages already cached; a first install from PyPI adds to that. One run of each bench at tt takes
the ngspice time below on one thread (schematic netlists).

| Bench | tt run |
|---|---|
| sp | 0.4 s |
| stability | 0.5 s (and the mu script) |
| noise | 0.3 s |
| wake | 38.7 s (four runs) |
| power | 0.9 s |
| breakdown | 48 s (four runs, with the command's netlist search and script) |

## 6 Documents

The design review of the plan, with the test or run that covers each finding, is in doc/design_review.rst. Design
failures met on the way, with cause and fix, are in doc/failures.rst.
