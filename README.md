# cuyladder-lna

cuyladder-lna is a 3.1 to 5.8 GHz low-noise amplifier IP in IHP SG13G2 for the receiver of an impulse-radar presence
sensor. One npn13G2 common-emitter stage carries capacitive shunt-shunt feedback (CF in series with RF) from collector
to base, which makes its input look like a series RC. A fourth-order LC ladder (shunt L1 and C1, series L2) absorbs that
RC into a wideband 50 ohm match. An emitter follower drives the mixer stand-in (50 ohm in parallel with 150 fF) through
a MIM coupling capacitor. The `lowgain` pin steps the gain down by 10 dB, and the `en` pin powers the amplifier for
each radar frame, within 200 ns. The core is drawn in Magic, and every transistor row is judged on its extraction.

## 1 Block diagram

```
 rfin ──┬──L2──► rfb ─Cb─┬─ base ─┐                   col ─► Q2 follower ─Cout─┬─► rfout
        L1  C1           RB       Q1 (2 x npn13G2 Nx=10)  RL to vdd  sink ─┘    Rout   50R‖150f
        │   │            │        └── CF + RF ── col             ▲ foot switch (en)
       vss vss      lna_bias      lna_step: CSB─MFB─RFB─CSC base to col, RLS─CLS─MLS col to vss
 iref ─► lna_bias: reference at Q1's density, base-feed replica, servo, RC filter, sink mirror, power-down (en)
```

The coils L1 (2.77 nH) and L2 (1.80 nH) are lumped models with a Q of 12 at 4.5 GHz (`spice/coil.spice`) and lie
outside the core. The core (`spice/lna_core.spice`, drawn by `layout/lna_core.tcl`) holds the four leaf cells and C1.

| Cell | View | Contents |
|---|---|---|
| lna_gain | xschem/lna_gain.sch | Q1 (two npn13G2 Nx=10), CF 0.18 pF with RF 1.6 kohm, RL 57 ohm, Cb 2.4 pF, RB 1 kohm |
| lna_step | xschem/lna_step.sch | feedback branch CSB, MFB, RFB 200 ohm, CSC; load branch RLS 24 ohm, CLS, MLS; bleeds; lowgain decode; MFB gate follower held by MFG and CFG |
| lna_follower | xschem/lna_follower.sch | Q2 (three npn13G2 Nx=10), 60-unit NMOS sink on a foot switch, Cout 5.4 pF, Rout 1 kohm |
| lna_bias | xschem/lna_bias.sch | Qref at 300 uA, replica 20 x (RB + Rfilter), servo driving `bias`, RC filter, sink reference on `nsink`, power-down |
| lna_core | spice/lna_core.spice, layout/lna_core.tcl | the four leaves and C1, drawn |
| lna | spice/lna.spice | lna_core with L1 and L2 |

The ports of `lna` are listed below.

| Port | Type | Description |
|---|---|---|
| rfin | RF in | 50 ohm input |
| rfout | RF out | AC-coupled output into 50 ohm in parallel with 150 fF |
| vdd | supply | 1.425 to 1.575 V |
| vss | ground | |
| en | CMOS in | high enables the amplifier, drives the sink foot switches (about 0.4 pF) |
| lowgain | CMOS in | high steps the gain down by 10 dB |
| iref | current in | 100 uA at 27 C, PTAT, from a PMOS mirror; the pin sits at about 0.45 V |

## 2 Results

Every figure in the table below is from the extracted core (Magic extraction of `layout/lna_core.tcl`, capacitance
only, with the lumped coils), simulated by `signoff run signoff/lna.toml` in the CI run of 2026-12-24 (`.ci/run` in a fresh clone with an empty HOME, commit a5fb644). The corners are tt (1.5 V,
27 C), slow_cold (ss, wcs passives and HBTs, 1.425 V, -40 C), slow_hot (ss MOS, wcs HBTs, bcs passives, 1.425 V,
85 C), fast_cold (ff MOS, bcs HBTs, wcs passives, 1.575 V, -40 C) and fast_hot (ff, bcs passives and HBTs, 1.575 V,
85 C). Breakdown figures are at 1.575 V at every corner, and the off current at 85 C at every corner. Mismatch is 16
fixed-seed samples at tt. No figure comes from the model, because it is not built yet.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Mismatch (tt) |
|---|---|---|---|---|---|---|---|
| S21 high gain, lowest in band (dB) | at least 14 | 16.44 | 15.96 | 14.81 | 18.02 | 16.83 | 15.87 to 16.82 |
| Gain step at 4.5 GHz (dB) | 8 to 12 | 10.26 | 9.69 | 9.68 | 10.61 | 10.48 | 10.06 to 10.44 |
| S11 high gain, highest in band (dB) | at most -8 | -14.7 | -14.4 | -13.6 | -15.8 | -14.2 |  |
| S11 low gain, highest in band (dB) | at most -8 | -16.5 | -17.3 | -17.4 | -15.2 | -15.7 |  |
| NF high gain, highest in band (dB) | at most 4.5 | 2.44 | 2.11 | 3.13 | 1.77 | 2.69 |  |
| NF high gain at 4.5 GHz, stretch (dB) | at most 3.0 | 2.05 |  |  |  |  |  |
| Wake to 1 dB, high gain (ns) | at most 200 | 28 | 45 | 26 | 52 | 24 |  |
| Wake to 1 dB, low gain (ns) | at most 200 | 29 | 41 | 27 | 40 | 23 |  |
| Settled gain from enable at 4.5 GHz (dB) | at least 14 | 17.52 | 17.14 | 15.87 | 19.12 | 17.79 |  |
| Gain after a supply ramp with en high (dB) | at least 14 | 17.56 | 17.17 | 15.90 | 19.15 | 17.82 | 16.87 to 17.94 |
| Supply power, high gain (mW) | at most 25 | 18.7 |  |  |  |  |  |
| Off current at 85 C, stretch (uA) | at most 1 | 0.17 | 0.13 | 0.11 | 0.48 | 0.47 |  |
| mu, high gain, 0.1 to 50 GHz | above 1 | 1.110 | 1.103 | 1.108 | 1.101 | 1.119 |  |
| mu, low gain, 0.1 to 50 GHz | above 1 | 1.110 | 1.103 | 1.116 | 1.101 | 1.119 |  |
| Bias servo phase margin (deg) | at least 45 | 63.3 | 69.3 | 58.6 | 70.6 | 57.1 |  |
| Highest HBT Vce at 1.575 V (V) | at most 1.6 | 1.591 | 1.591 | 1.590 | 1.591 | 1.591 |  |
| Avalanche loop, Iavl R_base / VT | at most 0.1 | 0.043 | 0.035 | 0.049 | 0.037 | 0.044 |  |
| Power-down Vbe of exposed HBTs (V) | at most 0.3 | 0.207 | 0.216 | 0.203 | 0.213 | 0.200 |  |
| sg13_lv gate to channel at 1.575 V, own row (V) | at most 1.65 | 1.625 | 1.637 | 1.626 | 1.625 | 1.635 |  |
| IIP3 low gain, model (dBm) | at least -14 | not built | | | | | |
| Model S21 error, both modes (dB) | at most 0.5 | not built | | | | | |

The worst S21 (slow_hot) holds 0.81 dB of margin on the extracted core, short of the 1 dB aimed for. Against
the first cut, NF at slow_hot rose from 2.94 to 3.13 dB (the corner now crosses bcs passives), supply power at tt from
16.6 to 18.7 mW (fourth sink unit) and the longest wake from 49 to 52 ns; the other margins held or grew. The breakdown bench also
prints the highest Vce while a device conducts (vce_on_max_v): 1.588 to 1.589 V over the corners.

The drawn core is signed off by `signoff run signoff/lna_core.toml` in the same run, with the results below.

| Check | Result |
|---|---|
| DRC, kit KLayout deck | zero errors |
| LVS | match |
| core_s21_hg, S21 of the extracted core, lowest in band | 14.81 to 18.02 dB over the five corners (at least 14) |
| Core area, coils excluded | 61758 (0.062 mm2, 3% over the 0.06 mm2 budget of the plan) um2 |
| Wiring capacitance from PEX | 1160 fF |
| LU.b and wide-line spacing, own script (`make rules`) | 12 rules, 0 violations |

Q1 and Q2 currents come from the schematic-only bench `currents` (`make currents`, schematic), because the
extraction merges their parallel cells and keeps no names for probes. The Q1 target is 6 mA x T/300.15 K.

| Current | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Q1 (mA) | 5.94 | 4.45 | 6.65 | 4.99 | 7.38 |
| Q1 target (mA) | 6.00 | 4.66 | 7.16 | 4.66 | 7.16 |
| Q2 (mA) | 5.84 | 4.23 | 6.65 | 4.82 | 7.35 |

Over 16 mismatch samples at tt, Q1 runs from 4.88 to 6.97 mA (-18% to +16%, sigma 9.0%; `signoff sim
signoff/lna.toml currents --corner tt --samples 16 --schematic`). The kit draws each npn13G2 instance's area with a
10% spread whatever its Nx, and Qref is one instance (doc/failures.rst 3.7).

The planted faults are caught in the same run: `step_polarity` (tests/faults/step_polarity.patch, the gain-step
switches driven with the wrong polarity) fails row gain_step, and `cf_undersized` (tests/faults/cf_undersized.patch,
CF drawn 10 um square in the layout script) fails LVS.

The crossings outside the five corners (ff at 1.425 V and 85 C, all slow hot, all fast cold, ss with bcs passives
cold, ff with wcs passives hot) meet every row; their figures are in doc/design_review.rst section 5.

Touchstone views of the amplifier are kept in views/lna_hg.s2p (high gain) and views/lna_lg.s2p (low gain).
They are generated by `make touchstone`, which runs `signoff sim signoff/lna.toml touchstone --corner tt` on the
extracted core with the lumped coils and copies the two files. Each holds S-parameters from 0.1 to 20 GHz in 0.1 GHz
steps between 50 ohm ports, followed by the Touchstone 1.1 noise parameters. The noise parameters are fitted at each
frequency to ngspice .noise runs at 15 source impedances into a noiseless 50 ohm load. The 150 fF mixer load is not
part of the views. The resistive tees of tests/test_touchstone.py check the extraction against their known noise
parameters. The figures at 4.5 GHz printed by that run are listed below.

| Figure at 4.5 GHz, tt, extracted | High gain | Low gain |
|---|---|---|
| S21 (dB) | 17.78 | 7.53 |
| S11 (dB) | -15.5 | -20.9 |
| NFmin (dB) | 1.99 | 3.31 |
| NF with a 50 ohm source (dB) | 2.05 | 3.36 |
| Rn (ohm) | 16.1 | 22.7 |
| abs(Gamma_opt) | 0.157 | 0.133 |

The NF with a 50 ohm source agrees with the noise bench (`signoff sim signoff/lna.toml noise --corner tt`, extracted
core, 2.05 dB at 4.5 GHz and 2.44 dB highest in band) to within 0.001 dB. That bench carries the 150 fF load, but a
noiseless load leaves the noise factor unchanged.
Above 12 GHz the optimum source impedance falls to a few ohm in series with an inductance, and Gamma_opt reaches
0.985 in high gain and 0.988 in low gain at 20 GHz, so the noise parameters there are sensitive to small errors.

## 3 Getting started

On a fresh machine of this kind (ngspice 45, xschem, Magic, the IHP SG13G2 kit in $PDK_ROOT and `signoff` on the
path), one command installs the Python packages, builds the netlists and the layout, runs the tests and both
sign-off configurations:

    bash .ci/run

The tests alone, after the netlists are built:

    make test

| Target | What it does |
|---|---|
| `make netlists` | xschem netlists of the four leaf cells |
| `make layout` | draws the core with Magic into build/layout/lna_core.gds |
| `make layout-png` | regenerates doc/lna_core_layout.png |
| `make plots` | regenerates the datasheet plots doc/datasheet_*.png from build/signoff/lna (after `make signoff`) |
| `make rules` | the project's own LU.b and wide-line spacing check on the core's GDS |
| `make design` | prints the sizes and NF from the design equations |
| `make currents` | Q1 and Q2 currents at the five corners, schematic |
| `make touchstone` | views/lna_hg.s2p and views/lna_lg.s2p, extracted core at tt |
| `make crossings` | every bench at the crossings outside the five corners, schematic, not in CI |
| `make signoff` | `signoff run signoff/lna.toml` |
| `make lock` | copies the locked limits |

While working, one bench runs at one corner with `signoff sim signoff/lna.toml BENCH --corner tt`.

## 4 Sign-off

`signoff` is a tool the project needs and does not contain. `signoff run signoff/lna.toml` simulates every bench on
the extracted core at every corner and mismatch sample, compares the rows with the locked limits in
signoff/lna.limits.toml, and plants the faults; `signoff run signoff/lna_core.toml` checks the drawn core (DRC, LVS,
PEX, core_s21_hg). Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending, which CI prints, and SIGNOFF FAIL or ERROR fails CI. In the CI run of 2026-12-24 (`.ci/run` in a fresh clone with an empty HOME, commit a5fb644) the core
configuration ends SIGNOFF PASS and the amplifier's SIGNOFF OPEN, because the model and its three rows, the second
circuit fault and the datasheet are not built.

## 5 Run times

CI ran for 1824 s of wall time on 8 cores (`.ci/run` in a fresh clone with an empty HOME, commit a5fb644), with the Python packages already cached; a first install from
PyPI adds to that. The amplifier's sign-off took 1764 s of it, nearly all in the breakdown bench, whose four
transients on the extracted core take about 12 minutes at most corners and up to 29 minutes at fast_hot on one thread each
(doc/failures.rst 5.3). Every other bench takes under a minute a corner on the extracted core.

## 6 Documents

The datasheet, a first draft whose model section waits for the model bench, is doc/datasheet.rst. The design review,
with the test or run that covers each finding, is in doc/design_review.rst. Design failures met on the way, with cause
and fix, are in doc/failures.rst. The layout picture is doc/lna_core_layout.png, generated by `make layout-png`, and
the datasheet plots doc/datasheet_*.png are generated by `make plots`.
