# cuyladder-lna

cuyladder-lna is a 3.1 to 5.8 GHz low-noise amplifier IP in IHP SG13G2 for the receiver of an impulse-radar presence
sensor. One npn13G2 common-emitter stage carries capacitive shunt-shunt feedback (CF in series with RF) from collector
to base, which makes its input look like a series RC. A fourth-order LC ladder (shunt L1 and C1, series L2) absorbs that
RC into a wideband 50 ohm match. An emitter follower drives the mixer stand-in (50 ohm in parallel with 150 fF) through
a MIM coupling capacitor. The `lowgain` pin steps the gain down by 10 dB, and the `en` pin powers the amplifier for
each radar frame, within 200 ns. The core is drawn in Magic, and every transistor row is judged on its extraction.
A Verilog-A model in the design's equations, fitted at each corner from runs of the leaf cells and the extraction's
wiring, carries gain, noise and a cubic term for system runs and for IIP3, and Touchstone views give S-parameters and noise parameters. The datasheet is doc/datasheet.rst.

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
| lna_gain | xschem/lna_gain.sch | Q1 (two npn13G2 Nx=10), CF 0.18 pF with RF 1.6 kohm, RL 57 ohm (drawn as two halves), Cb 2.4 pF, RB 1 kohm |
| lna_step | xschem/lna_step.sch | feedback branch CSB, MFB, RFB 200 ohm, CSC; load branch RLS 24 ohm, CLS, MLS; bleeds; lowgain decode; MFB gate follower held by MFG and CFG |
| lna_follower | xschem/lna_follower.sch | Q2 (three npn13G2 Nx=10), 60-unit NMOS sink on a foot switch, Cout 5.4 pF, Rout 1 kohm |
| lna_bias | xschem/lna_bias.sch | Qref at 300 uA, replica 20 x (RB + Rfilter), servo driving `bias`, RC filter, sink reference on `nsink`, power-down, Cpgate holding the PMOS mirror gate at wake |
| lna_core | spice/lna_core.spice, layout/lna_core.tcl | the four leaves and C1, drawn |
| lna | spice/lna.spice | lna_core with L1 and L2 |

The ports of `lna` are listed below.

| Port | Type | Description |
|---|---|---|
| rfin | RF in | 50 ohm input |
| rfout | RF out | AC-coupled output into 50 ohm in parallel with 150 fF |
| vdd | supply | 1.425 to 1.575 V. It must be a low-impedance supply at the pin, because the core holds no decoupling. |
| vss | ground | Every figure is taken with an ideal source at vdd and with the source, load and supply returned on vss. |
| en | CMOS in | high enables the amplifier, drives the sink foot switches (about 0.4 pF) |
| lowgain | CMOS in | high steps the gain down by 10 dB |
| iref | current in | 100 uA at 27 C, PTAT, from a PMOS mirror; the pin sits at about 0.45 V and still sinks the current with en low |

## 2 Results

Every figure in the table below is from the extracted core (Magic extraction of `layout/lna_core.tcl`, capacitance
only, with the lumped coils) unless its row says model. They were printed by `signoff run signoff/lna.toml` on commit
889f3aa. The corners are tt (1.5 V, 27 C), slow_cold (ss, wcs passives and HBTs, 1.425 V, -40 C), slow_hot (ss MOS,
wcs HBTs, bcs passives, 1.425 V, 85 C), fast_cold (ff MOS, bcs HBTs, wcs passives, 1.575 V, -40 C) and fast_hot (ff,
bcs passives and HBTs, 1.575 V, 85 C). Breakdown figures are at 1.575 V at every corner, and the off current at 85 C
at every corner. Mismatch is 16 fixed-seed samples at tt.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Mismatch (tt) |
|---|---|---|---|---|---|---|---|
| S21 high gain, lowest in band (dB) | at least 14 | 16.45 | 15.99 | 14.77 | 18.06 | 16.81 | 15.60 to 17.02 |
| Gain step at 4.5 GHz (dB) | 8 to 12 | 10.34 | 9.76 | 9.74 | 10.70 | 10.55 | 10.13 to 10.57 |
| S11 high gain, highest in band (dB) | at most -8 | -15.0 | -14.1 | -13.9 | -15.5 | -14.6 |  |
| S11 low gain, highest in band (dB) | at most -8 | -16.8 | -18.0 | -18.1 | -15.3 | -15.3 |  |
| NF high gain, highest in band (dB) | at most 4.5 | 2.42 | 2.09 | 3.12 | 1.76 | 2.68 |  |
| NF high gain at 4.5 GHz, stretch (dB) | at most 3.0 | 2.04 |  |  |  |  |  |
| Wake to 1 dB, high gain (ns) | at most 200 | 40 | 54 | 31 | 56 | 33 |  |
| Wake to 1 dB, low gain (ns) | at most 200 | 37 | 50 | 30 | 48 | 29 |  |
| Settled gain from enable at 4.5 GHz (dB) | at least 14 | 17.50 | 17.13 | 15.81 | 19.13 | 17.74 |  |
| Gain after a supply ramp with en high (dB) | at least 14 | 17.53 | 17.17 | 15.85 | 19.16 | 17.77 | 16.49 to 18.17 |
| Supply power, high gain (mW) | at most 25 | 18.7 |  |  |  |  |  |
| Off current at 85 C, stretch (uA) | at most 1 | 0.16 | 0.12 | 0.10 | 0.48 | 0.47 |  |
| mu, high gain, 0.1 to 50 GHz | above 1 | 1.103 | 1.097 | 1.093 | 1.101 | 1.108 |  |
| mu, low gain, 0.1 to 50 GHz | above 1 | 1.110 | 1.103 | 1.100 | 1.101 | 1.116 |  |
| Bias servo phase margin (deg) | at least 45 | 61.1 | 66.7 | 58.4 | 66.8 | 55.3 |  |
| Highest HBT Vce at 1.575 V (V) | at most 1.6 | 1.591 | 1.591 | 1.590 | 1.591 | 1.591 |  |
| Avalanche loop, Iavl R_base / VT | at most 0.1 | 0.039 | 0.033 | 0.045 | 0.033 | 0.037 |  |
| Power-down Vbe of exposed HBTs (V) | at most 0.3 | 0.210 | 0.219 | 0.207 | 0.216 | 0.203 |  |
| sg13_lv gate to channel at 1.575 V, own row (V) | at most 1.65 | 1.618 | 1.607 | 1.623 | 1.611 | 1.633 |  |
| IIP3 low gain at 4.5 GHz, model (dBm) | at least -14 | -7.15 | -9.87 | -6.06 | -9.53 | -5.16 |  |
| Model S21 error at 4.5 GHz, high gain (dB) | at most 0.5 | 0.012 | 0.013 | 0.003 | 0.023 | 0.010 |  |
| Model S21 error at 4.5 GHz, low gain (dB) | at most 0.5 | 0.098 | 0.096 | 0.094 | 0.099 | 0.099 |  |

The worst S21 (slow_hot) holds 0.77 dB of margin on the extracted core. The benches also print figures that no row
judges. Those of the same run are given in the table below.

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Gain change, low to high gain, to within 1 dB (ns) | 0.9 | 1.1 | 1.1 | 0.7 | 0.9 |
| Gain change, high to low gain, to within 1 dB (ns) | 19.8 | 25.6 | 26.0 | 14.9 | 14.9 |
| Highest Vce while conducting at 1.575 V (V) | 1.589 | 1.588 | 1.588 | 1.589 | 1.590 |
| Highest Vce of Qref at 1.575 V (V) | 1.497 | 1.547 | 1.486 | 1.514 | 1.423 |
| iref pin current with en low at 85 C (uA) | 121.8 | 121.3 | 121.3 | 122.3 | 122.3 |

Qref sets the avalanche loop at every corner: at wake its Vce rises above BVCEO (1.4 V) for a few nanoseconds while its
24 kohm base path is still in use (doc/design_review.rst AR2). The off-current row excludes the iref pin, which still
sinks the reference in power-down, so the reference source must be switched off with en to reach the off current.

The capacitance extraction carries no wiring resistance, so the sp, noise and stability benches run again at the five
corners on Magic's resistance extraction of the same core (`signoff run signoff/lna_rc.toml`, `make rc`, and in CI),
with rows at the specification's limits. The figures below are from that run on commit 889f3aa.

| Row, resistance extraction | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| S21 high gain, lowest in band (dB) | at least 14 | 16.48 | 16.00 | 14.71 | 18.13 | 16.87 |
| Gain step at 4.5 GHz (dB) | 8 to 12 | 10.08 | 9.50 | 9.48 | 10.46 | 10.32 |
| S11 high gain, highest in band (dB) | at most -8 | -14.9 | -14.0 | -14.1 | -15.2 | -15.0 |
| S11 low gain, highest in band (dB) | at most -8 | -16.7 | -18.1 | -18.2 | -14.9 | -15.2 |
| NF high gain, highest in band (dB) | at most 4.5 | 2.48 | 2.15 | 3.18 | 1.82 | 2.73 |
| mu, high gain, 0.1 to 50 GHz | above 1 | 1.106 | 1.100 | 1.115 | 1.098 | 1.114 |
| mu, low gain, 0.1 to 50 GHz | above 1 | 1.106 | 1.100 | 1.115 | 1.098 | 1.114 |

Magic gives HBT terminals no resistance and hangs them where a net starts, so plain labels base, col and emitter at
Q1's and Q2's terminals set those starts. The wiring inside the kit cells' bars and in the columns that feed them is
therefore not in this extraction, and the own check below counts it.

The drawn core is signed off by `signoff run signoff/lna_core.toml` on the same commit, with the results below.

| Check | Result |
|---|---|
| DRC, kit KLayout deck | zero errors |
| LVS | match |
| core_s21_hg, S21 of the extracted core, lowest in band | 14.77 (slow_hot) to 18.06 dB over the five corners (at least 14) |
| Core area, coils excluded | 47438 um2 (0.047 mm2, within the 0.07 mm2 of the plan) |
| Wiring capacitance from PEX | 1326 fF, of which 109 fF lies between vdd and vss |
| LU.b and wide-line spacing, own script (`make rules`) | 12 rules, 0 violations |
| Current density and path resistance, own check (`make rules`) | 22 paths and 2 branches, 0 violations |

The wiring capacitance misses the aim of less than 1172 fF (the first drawn core's figure) and is listed in
signoff/pending. Of the RF nodes, the base carries 85.9 fF, the collector 87.6 fF, the follower's emitter 212.0 fF and
rfout 40.6 fF.

The capacitance-only extraction carries no wiring resistance, so the core's paths are also judged by an own check
(`lnameas/current_check.py`, run by `make rules` and in CI). For each path of `layout/current_paths.toml` it solves the
resistive network of the path's metal and cuts in the GDS, with the metal at 85 C. A DC path is judged at its fast_hot
current. Every cut and line must stay within half of its rating (SG13G2 Process Specification, section 2.15), each
path within the resistance budget set by the schematic run `make budget` (doc/design_review.rst section 9), and the
paths that carry the amplifier's currents on vdd and vss must cross every via level through a cluster of at least 19
cuts. A pin is a 1 um square of metal at its port label. The table below is `make rules` on commit 889f3aa.

| Path | Net | Current (mA) | Worst load of a rating | Resistance (ohm) | Budget (ohm) |
|---|---|---|---|---|---|
| q1_emitter | vss | 7.40 | 0.11 | 0.040 | 0.05 |
| q1_collector | col | 7.40 | 0.25 | 0.178 | 0.3 |
| rl_supply | vdd | 7.40 | 0.25 | 0.276 | 0.3 |
| q2_collector | vdd | 7.30 | 0.14 | 0.201 | 0.3 |
| q2_emitter | emitter | 7.30 | 0.34 | 0.117 | 0.3 |
| sink_foot | sinkfoot | 7.30 | 0.36 | 0.227 | 0.3 |
| sink_return | vss | 7.30 | 0.33 | 0.203 | 0.3 |
| bias_reference | refcol | 0.40 | 0.34 | 34.5 | 100 |
| qref_emitter | vss | 0.40 | 0.08 | 0.833 | 2 |
| bias_supply | vdd | 1.00 | 0.25 | 7.35 | 10 |
| bias_reffoot | vss | 0.50 | 0.32 | 5.84 | 10 |
| bias_feet | vss | 0.20 | 0.25 | 12 | 50 |

The signal paths carry no DC, because Cb and the step network's MIMs block it, so each is solved with a test current
of 0.1 mA for its resistance. The base feed runs from Cb's top plate to both Q1 base bars. Each step branch crosses
several nets in series, one path a net, and its budget holds for their sum: 10 % of its resistor, 20 ohm beside RFB and
2.4 ohm beside RLS. The table below is the same run.

| Path or branch | Nets | Resistance (ohm) | Budget (ohm) |
|---|---|---|---|
| base_feed, Cb's top plate to Q1's base bars | base | 0.866 | 0.9 |
| feedback_branch, CSB, MFB, RFB and CSC | base, fbbase, fbsw, fbcol, col | 0.898 + 2.39 + 2.16 + 1.44 + 1.11 = 8.01 | 20 |
| load_branch, RLS, CLS and MLS | col, loadmid, loadsw, vss | 0.441 + 0.33 + 0.651 + 0.83 = 2.25 | 2.4 |

Q1 and Q2 currents come from the schematic-only bench `currents` (`make currents`, schematic), because the
extraction merges their parallel cells and keeps no names for probes. The Q1 target is 6 mA x T/300.15 K. The run
below is `make currents` at commit f6f91b3.

| Current | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Q1 (mA) | 5.93 | 4.45 | 6.65 | 4.97 | 7.36 |
| Q1 target (mA) | 6.00 | 4.66 | 7.16 | 4.66 | 7.16 |
| Q2 (mA) | 5.79 | 4.19 | 6.59 | 4.78 | 7.30 |

Over 16 mismatch samples at tt, Q1 runs from 4.90 to 6.98 mA (-17% to +18%, sigma 9.0%; `signoff sim
signoff/lna.toml currents --corner tt --samples 16 --schematic` at f6f91b3). The kit draws each npn13G2 instance's area with a
10% spread whatever its Nx, and Qref is one instance (doc/failures.rst 3.7).

The sp bench also prints the group delay of S21 in high gain across the band, which no row judges. `signoff sim
signoff/lna.toml` on commit 889f3aa gives the figures below.

| Group delay, 3.1 to 5.8 GHz, high gain (ps) | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Lowest | 73.3 | 75.2 | 72.9 | 74.0 | 71.2 |
| Highest | 114.2 | 116.0 | 115.7 | 112.5 | 112.0 |
| Spread | 40.9 | 40.8 | 42.8 | 38.5 | 40.9 |

### 2.1 Model

The Verilog-A model `va/lna.va` is written in the design's equations: the lossy ladder (L1, C1, L2), the feedback stage
as the series R_in and C_in that it presents at rfb and its transimpedance through CF + RF into RL, the step network's
RFB and RLS branches with their switches in each mode, the follower's gain and output resistance, Cout, and a cubic
term and input-referred noise per mode. The command bench `model` (`lnameas/model.py`) fits it at each corner from
runs of the served leaf cells (the gain stage biased by `lna_bias`, the step network in each mode, the follower into the
mixer load, the stage's noise), with the wiring read from the served extraction and the cubic from single-tone sweeps
of the core in each mode. The core's S-parameters are only the reference of rows model_hg and model_lg. The datasheet
(section 8) describes the fit.

The table below is from the model bench of `signoff run signoff/lna.toml` on commit 889f3aa (extracted core and
model).

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Model S21 error at 4.5 GHz, high gain (dB), row model_hg | 0.012 | 0.013 | 0.003 | 0.023 | 0.010 |
| Model S21 error at 4.5 GHz, low gain (dB), row model_lg | 0.098 | 0.096 | 0.094 | 0.099 | 0.099 |
| Largest model S21 error 3.1 to 5.8 GHz, high gain (dB) | 0.63 | 0.58 | 0.62 | 0.64 | 0.67 |
| Largest model S21 error 3.1 to 5.8 GHz, low gain (dB) | 0.48 | 0.57 | 0.47 | 0.46 | 0.41 |
| NF at 50 ohm, 4.5 GHz, core (dB) | 2.04 | 1.77 | 2.65 | 1.47 | 2.25 |
| NF at 50 ohm, 4.5 GHz, model (dB) | 2.05 | 1.78 | 2.66 | 1.48 | 2.27 |
| Input 1 dB compression, low gain, core (dBm) | -16.2 | -18.9 | -15.5 | -18.6 | -14.3 |
| Input 1 dB compression, low gain, model (dBm) | -16.9 | -19.4 | -15.7 | -19.0 | -15.0 |
| IIP3 low gain at 4.5 GHz, model (dBm), row iip3_lg | -7.15 | -9.87 | -6.06 | -9.53 | -5.16 |

The model fitted on the schematic (the same bench at tt with `--schematic`, its check for the extraction's wiring
turned off in a copy, on commit 022bba0) meets the schematic core within 0.006 dB in both modes, so the errors above
are layout that the block runs do not carry. Across the band the model departs by up to 0.67 dB, mostly because R_in
and C_in hold their 4.5 GHz values.

`make twotone` (outside CI) runs two tones 10 MHz apart at 4.5 GHz on the extracted core in low gain and the same
tones on the model fitted at the corner. The table below is from `make twotone` on commit 889f3aa (extracted core and
model, 17 minutes beside `make crossings`).

| IIP3, low gain, 4.5 GHz (dBm) | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Core, tones of -30 dBm | -5.83 | -8.84 | -5.32 | -8.19 | -3.50 |
| Model, tones of -30 dBm | -7.15 | -9.87 | -6.06 | -9.53 | -5.16 |
| Core, tones of -24 dBm | -6.02 | -9.23 | -5.63 | -8.44 | -3.61 |
| Model, tones of -24 dBm | -7.35 | -10.26 | -6.22 | -9.89 | -5.28 |

The model reads 0.59 to 1.68 dB below the core at every corner and level, so row iip3_lg is judged on the pessimistic side.

### 2.2 Planted faults

The planted faults were caught by `signoff run signoff/lna.toml` and `signoff run signoff/lna_core.toml` on commit
889f3aa.

| Fault | Slip | Caught by |
|---|---|---|
| step_polarity (tests/faults/step_polarity.patch) | the second lowgain inverter takes lowgain, so the gain-step switches close in high gain | row gain_step, -8.66 dB at fast_hot |
| switch_supply (tests/faults/switch_supply.patch) | the second lowgain inverter's PMOS takes its source from nsink, so the step switches barely close | row iip3_lg (model), -16.15 dBm at fast_cold |
| cf_undersized (tests/faults/cf_undersized.patch) | CF drawn 10 um square in the layout script | LVS of lna_core |

### 2.3 Crossings

The crossings outside the five corners (ff at 1.425 V and 85 C, all slow hot, all fast cold, ss with bcs passives
cold, ff with wcs passives hot) met every row that their benches judge in `make crossings` on commit 889f3aa (extracted
core; sp, stability, noise, wake, breakdown, loop and start-up benches, no mismatch), which ended SIGNOFF PASS: S21 15.17
to 17.62 dB, NF at most 2.94 dB, lv_gate 1.616 to 1.633 V, avalanche loop at most 0.045. The figures are in
doc/design_review.rst section 5.

### 2.4 Touchstone views

Touchstone views of the amplifier are kept in views/lna_hg.s2p (high gain) and views/lna_lg.s2p (low gain).
They are generated by `make touchstone`, which runs `signoff sim signoff/lna.toml touchstone --corner tt` on the
extracted core with the lumped coils and copies the two files. Each holds S-parameters from 0.1 to 20 GHz in 0.1 GHz
steps between 50 ohm ports, followed by the Touchstone 1.1 noise parameters. The noise parameters are fitted at each
frequency to ngspice .noise runs at 15 source impedances into a noiseless 50 ohm load. The 150 fF mixer load is not
part of the views. The resistive tees of tests/test_touchstone.py check the extraction against their known noise
parameters. The figures at 4.5 GHz printed by `make touchstone` on commit 889f3aa are listed below.

| Figure at 4.5 GHz, tt, extracted | High gain | Low gain |
|---|---|---|
| S21 (dB) | 17.76 | 7.43 |
| S11 (dB) | -15.1 | -20.2 |
| NFmin (dB) | 1.99 | 3.34 |
| NF with a 50 ohm source (dB) | 2.04 | 3.40 |
| Rn (ohm) | 15.4 | 22.1 |
| abs(Gamma_opt) | 0.137 | 0.126 |

The NF with a 50 ohm source agrees with the noise bench (2.04 dB at 4.5 GHz at tt) to within 0.001 dB. That bench
carries the 150 fF load, but a noiseless load leaves the noise factor unchanged. Above 12 GHz the optimum source
impedance falls to a few ohm in series with an inductance, and Gamma_opt nears 0.99 at 20 GHz, so the noise
parameters there are sensitive to small errors.

## 3 Getting started

On a fresh machine of this kind (ngspice 45, xschem, Magic, OpenVAF, the IHP SG13G2 kit in $PDK_ROOT and `signoff` on
the path), one command installs the Python packages, builds the netlists and the layout, runs the tests and the three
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
| `make rules` | the project's own LU.b and wide-line spacing check on the core's GDS, then its current-density and path-resistance check of the DC and signal paths in layout/current_paths.toml (lnameas/current_check.py) |
| `make design` | prints the sizes and NF from the design equations |
| `make currents` | Q1 and Q2 currents at the five corners, schematic |
| `make budget` | S21, NF and gain-step cost and follower headroom of a series resistance in each DC and signal path, schematic, at slow_hot, slow_cold and fast_hot |
| `make rc` | `signoff run signoff/lna_rc.toml`: the sp, noise and stability rows on Magic's resistance extraction of the core, as in CI |
| `make touchstone` | views/lna_hg.s2p and views/lna_lg.s2p, extracted core at tt |
| `make twotone` | two-tone IIP3 of the extracted core in low gain at the five corners against the model, five runs at a time, not in CI |
| `make crossings` | the sp, stability, noise, wake, breakdown, loop and start-up benches at the crossings outside the five corners, extracted core, not in CI (about 30 minutes on 8 cores) |
| `make signoff` | `signoff run signoff/lna.toml` |
| `make lock` | copies the locked limits |

While working, one bench runs at one corner with `signoff sim signoff/lna.toml BENCH --corner tt`.

## 4 Sign-off

`signoff` is a tool the project needs and does not contain. `signoff run signoff/lna.toml` simulates every bench on
the extracted core at every corner and mismatch sample, compares the rows with the locked limits in
signoff/lna.limits.toml, and plants the faults; `signoff run signoff/lna_core.toml` checks the drawn core (DRC, LVS,
PEX, core_s21_hg); `signoff run signoff/lna_rc.toml` judges the sp, noise and stability benches again on the core's
resistance extraction, with rows of the project's own at the specification's limits, and CI runs it beside the main
configuration. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which CI prints, and SIGNOFF FAIL or ERROR fails CI. The runs on commit 889f3aa
ended SIGNOFF PASS for the three configurations, with every row met and the three faults caught.

signoff takes the figures of command benches (loop, breakdown, model) as printed and labels them "met on the
schematic" in its table, and "schematic" in spec/values.csv, although the netlist it serves them holds the extracted
lna_core. Each command therefore prints served_core_extracted, which reads 1 at every corner of that run. The slip is
listed in signoff/pending with a reason that starts with 'tool:'.

## 5 Run times

`.ci/run` on commit 9b684db, in a fresh clone with an empty HOME on 8 cores, took 1169 s of wall time and 107.7 CPU
minutes (user plus sys of `time bash .ci/run`): within the project's 1200 s, above its 80 CPU minutes. The same run on
commit c424951, whose benches and GDS are the same, took 1397 s and 131.0 CPU minutes, above both (signoff/pending).
The amplifier's rows took 810 s and its faults 257 s there, with signoff's default number of runs at a time, and the
resistance-extraction configuration ran beside them in 78 s. On commit ec4b265 the same rows and faults took 496 s and
158 s, and CI 713 s and 62.1 CPU minutes, on a faster machine: this one ran the power and loop benches of the core of
commit 739303e 2.4 and 2.2 times slower than they were recorded on commit 685505d. The first drawn core's CI took 36
minutes (doc/design_review.rst RV4).

The time of each bench at tt on the extracted core is given in the table below (`signoff sim signoff/lna.toml BENCH
--corner tt` and `signoff sim signoff/lna_rc.toml BENCH --corner tt` under `/usr/bin/time`, one bench at a time, on
commit 889f3aa). The sp and start-up benches of signoff/lna.toml also run the 16 mismatch samples at tt, in parallel.
The same machine ran the power and loop benches on the core of commit 739303e in 15.1 s and 6.5 s within the same
hour, so these times compare only with runs on one machine.

| Bench | Wall (s) | CPU (s) |
|---|---|---|
| sp | 9.8 | 44.7 |
| stability | 6.4 | 7.0 |
| noise | 3.6 | 4.2 |
| power | 8.7 | 15.4 |
| loop | 4.6 | 5.3 |
| startup | 58.5 | 347.5 |
| wake | 409.3 | 410.7 |
| breakdown | 289.2 | 290.3 |
| model | 110.1 | 111.1 |
| sp, resistance extraction | 15.4 | 16.0 |
| noise, resistance extraction | 12.0 | 12.5 |
| stability, resistance extraction | 20.1 | 20.6 |

The wake bench (six transients in one deck) and the breakdown bench (four transients) take most of the time at every
corner. The switch_supply fault reruns the model bench at the five corners.

The model bench's thirteen single-tone transients of the core run at a 4 ps step in place of 2 ps since commit 6ffb29c,
which took the bench at tt from 112 s (commit c5a59a4) to 83 s of wall time. Its figures before the change (the CI run of
commit c5fe049) and after it (`signoff sim signoff/lna.toml model --corner tt,slow_hot,fast_hot` on commit 6ffb29c) are
given below; the tolerance set for the change was 0.05 dB, and the largest move is 0.008 dB. The S21 and noise figures
of the bench do not use the sweeps and did not move.

| Figure | tt before | tt after | slow_hot before | slow_hot after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| IIP3 low gain, model (dBm) | -7.498 | -7.503 | -6.394 | -6.399 | -5.535 | -5.539 |
| P1dB low gain, core (dBm) | -16.466 | -16.468 | -15.661 | -15.661 | -14.565 | -14.566 |
| P1dB low gain, model (dBm) | -17.265 | -17.267 | -15.950 | -15.952 | -15.320 | -15.321 |
| Sweep gain error, low gain (dB) | 0.015 | 0.023 | 0.013 | 0.021 | 0.010 | 0.019 |


## 6 Documents

The datasheet is doc/datasheet.rst. The design review, with the test or run that covers each finding, is in
doc/design_review.rst. Design failures met on the way, with cause and fix, are in doc/failures.rst. The layout picture
is doc/lna_core_layout.png, generated by `make layout-png`, and the datasheet plots doc/datasheet_*.png are generated
by `make plots`.
