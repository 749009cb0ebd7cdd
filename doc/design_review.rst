=========================================
cuyladder-lna design review of the plan
=========================================

1 Scope
=======

The plan was reviewed against the specification before any circuit was drawn,
by working concrete cases through it at the worst corner with real loads and
parasitics. Ten faults were found and fixed in the plan (DR1 to DR10). A
second reading raised two more cases (R1 and R2). Two later changes to the
architecture, made while building the first cut, are reviewed in section 3.

Unless a row says otherwise, results are from the extracted core (Magic
extraction of the drawn lna_core, capacitance only, with the lumped coils) in
the CI run of 2026-12-24 (``.ci/run`` in a fresh clone with an empty HOME, commit a5fb644), at the five corners of the specification. The review of the first
cut is in section 4, and the crossings in section 5. Section 6 reviews the
model, the Touchstone views and the second circuit fault, and section 7 holds
the independent review of the architecture changes of section 4; both cite
``signoff run signoff/lna.toml`` on commit 4140013. Section 8 covers the fault
builds, and section 9 the redrawn core and its current check.

2 Findings
==========

The table below gives each failing case, its severity, the fix, and the test
or run that covers it with its result.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR1
     - Q1's base current across RB and the filter lowers I_C by up to 55% at
       slow_cold, so S21 and S11 fail.
     - serious
     - Replica of the base feed, 30 x (RB + Rfilter) in rppd of RB's width, in
       the reference's base path; a servo supplies Q1's base current so that
       none is taken from iref.
     - ``make currents`` (schematic): Q1 within 7.1% of its PTAT target at
       every corner (FC5). Rows s21_hg, s11_hg and s11_lg met at all corners;
       s21_hg_mismatch 15.87 to 16.82 dB over 16 samples.
   * - DR2
     - An explicit 50 ohm source and load beside the port sources read a
       matched amplifier 6 dB low.
     - serious
     - The port sources are the terminations; only the 150 fF is added.
     - tests/test_sp_method.py runs benches/sp.sp on a through and on a 6 dB
       attenuator: S21 0.0 and -6.0 dB within 0.1 dB, S11 below -40 dB. Passes.
   * - DR3
     - gm taken as I_C/VT puts R_in 25 to 30% high.
     - serious
     - The design equations use gm_eff = 1/(n VT/I_C + re), rb, Cmu and Ccs
       from the kit model card, and the full Miller form.
     - tests/test_design.py reproduces equations 2.29 to 2.31 of the thesis on
       hand-worked numbers; tests/test_design_sim.py holds R_in within 15% and
       C_in within 10% of the simulated cells at tt in both modes. Both pass.
   * - DR4
     - With CF alone the transimpedance falls as 1/f and S21 at 5.8 GHz is at
       most 13.8 dB.
     - serious
     - RF in series with CF. The core needs 1.6 kohm, above the plan's 0.5
       to 1 kohm, because Q1's own Cmu and the extracted wiring are in
       parallel with the RF branch.
     - Row s21_hg: 14.81 to 18.02 dB over the corners.
   * - DR5
     - The plan's breakdown rows could not fail, and the avalanche risk at wake
       was not judged.
     - serious
     - Breakdown bench at 1.575 V with a -10 dBm tone through power-down,
       enable, high gain, low gain, mode change and power-down; rows vce_max,
       held_off and avalanche_loop.
     - Rows met at all corners: Vce at most 1.591 V, power-down Vbe at
       most 0.216 V, avalanche loop at most 0.049. The avalanche figure
       is now the avalanche part of the base current (a second run with the
       model's avalanche term off, subtracted), judged in every tone period
       (FC2).
   * - DR6
     - The RFB switch channel is kicked below ground at power-down entry and
       the gate-to-channel voltage exceeds 1.65 V.
     - serious
     - Blocks in the ratio of the enable swings (3.4 to 1), bleeds of at most
       20 kohm, the switch next to the base block, slow switch turn-on, and
       MFB's gate driven a threshold below vdd by a source follower.
     - Own row lv_gate_max: 1.625 to 1.637 V over the five corners, with the
       switched and held sequences (FC1); row gain_step met at all corners.
   * - DR7
     - Miller capacitance and bleed tails make the wake about 130 ns cold.
     - serious
     - Base time constant budgeted at 12 ns; bleeds at most 20 kohm; base-side
       block 0.5 pF.
     - Rows wake_hg and wake_lg: at most 52 and 41 ns.
   * - DR8
     - With an AC-coupled output mu is only 1.003 to 1.008 at 0.1 GHz.
     - minor
     - Rout of 1 kohm rppd from rfout to vss.
     - Rows mu_hg and mu_lg: 1.101 to 1.119 over the corners.
   * - DR9
     - The sink leaks 1 to 13 uA at 85 C, and an early reading sees Cout
       recharging.
     - minor
     - off_ua is read 2 us after en falls. Foot switches under the sink and
       its reference put the sink below zero Vgs in power-down
       (doc/failures.rst 4.1).
     - Stretch row off_current: 0.11 to 0.48 uA at 85 C, met.
   * - DR10
     - Long wake and breakdown runs and faults at every corner take 105 to 170
       CPU minutes.
     - serious
     - Wake one 250 ns run and one 30 ns settled run a mode; breakdown windows
       of 20 ns; the fault aimed at the sp bench.
     - README section 5 gives the CI wall time. The breakdown bench on the
       extracted core is now the longest, far over the plan's 2 CPU minutes
       a corner (doc/failures.rst 5.3); CI took 1824 s of wall time on 8 cores.
   * - R1
     - The only configuration is of kind models, so no row has to hold on the
       extracted core.
     - serious
     - The core is drawn by layout/lna_core.tcl. lna_core carries its layout
       key in signoff/lna.toml, so every row there runs on the extracted core,
       and signoff/lna_core.toml (kind analog) holds DRC, LVS, PEX and
       core_s21_hg.
     - signoff run signoff/lna_core.toml: SIGNOFF PASS, core_s21_hg
       14.81 to 18.02 dB.
   * - R2
     - A wake run of 250 ns alone cannot show slow settling: an amplitude
       rising as 1 - exp(-t/150 ns) reads settled at 193 ns.
     - serious
     - Each mode has a second run with the same tone from the enabled
       operating point, and the wake time is measured against its amplitude.
     - benches/wake.sp and lnameas/wake.py;
       tests/test_envelope.py::test_wake_settled_value_comes_from_the_second_run
       uses exactly that envelope and fails the measurement. Passes.

3 Architecture changes made during the first cut
================================================

The first cut showed two faults in the plan, and the architecture was changed.
Each change is listed with its failing case and the run that covers the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - A1
     - Q1 as six npn13G2 Nx=10 carries 107 fF of Cmu, which swamps the RF
       branch: S21 12.5 dB at the band minimum and S11 -8.8 dB at tt.
     - serious
     - Q1 is three npn13G2 Nx=10 (rb about 4 ohm); the reference carries twice
       iref to stay at Q1's density. Later cut to two cells at three times
       iref (FC3).
     - Rows s21_hg and s11_hg met at all corners (see DR1 and DR4).
   * - A2
     - With a wake-boost device in the bias servo, DC operating points from
       all-zero nodes failed at some corners and mismatch draws, and a
       transient start from all-zero nodes with en high ended with S21 near
       12 dB in 4 of 16 mismatch draws at tt.
     - serious
     - The boost device was removed; the clamp remains.
     - Every bench converges at all corners and samples in the sign-off run.
       The start-up from all-zero nodes is now judged by rows startup and
       startup_mismatch (FC7).

4 Review of the first cut
=========================

The first cut was reviewed as a whole (leaf netlists, levels above, every
bench and post script, and the sign-off data), and nine findings were raised
(FC1 to FC9). Each is restated below with its fix and the run or test that
covers it. Figures are from the extracted core in the CI run of this change
(``.ci/run`` in a fresh clone, ``signoff run signoff/lna.toml`` and
``signoff run signoff/lna_core.toml``) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - FC1
     - With lowgain held high through enable and power-down, MFB's gate
       (fbgate) had no DC path down and was pumped by the tone to 1.714 V at
       fast_cold, 139 mV above vdd; in high gain the tone pulled it to -83 mV.
     - serious
     - fbgate held in both modes: CFG (0.3 pF), a 5 uA sink MFG copied from
       the bias (off in power-down), MFD 8 um, MFP 4 um. The breakdown bench
       gained a held sequence (lowgain high from DC through enable and
       power-down). Four edge cases found by it were mended: CSW 0.6 pF, an
       RC-delayed release of Moffref at wake, MLS 72 um, and a 0.1 pF MOS
       capacitor on lowgainb, whose kick from the lowgain edge reached
       1.676 V on the extracted core (doc/failures.rst 1.4).
     - Own row lv_gate_max in signoff/lna.toml: 1.625 to 1.637 V over the five
       corners, limit 1.65 V.
   * - FC2
     - The avalanche figure dropped the non-steady tone periods, so it could
       not fail at the state edges it exists to judge.
     - minor
     - Each sequence runs again with the model's avalanche term (avc1) off;
       the avalanche current is the difference of the two base currents,
       judged in every conducting period, edges included.
     - Row avalanche_loop: 0.035 to 0.049 over the five corners. tests/test_breakdown.py holds the
       measurement on a synthetic base current with a known avalanche part
       under a displacement pulse, both orders, and missing inputs. Passes.
   * - FC3
     - S21 margin too thin for extraction: 15.29 dB at the all-slow hot corner
       with 15 fF estimates, 14.82 dB with layout estimates.
     - serious
     - Q1 cut to two cells, RL 57 ohm, RF 1.6 kohm, a fourth sink unit, the
       ladder and step re-centred, and the wiring of the drawn core reduced
       (doc/failures.rst 1.5 and 1.6).
     - Rows s21_hg and core_s21_hg on the extracted core: 14.81 to 18.02 dB over the five corners, 15.87 to 16.82 dB over 16 samples at tt. The worst
       corner holds 0.8 dB of margin, short of the 1 dB aimed for.
   * - FC4
     - vce_max was set by Q1 while off, with the tone coupled to the
       collector, 9 to 12 mV from its limit.
     - minor
     - vce_on_max_v is printed beside vce_max_v. The row stands as locked.
     - Row vce_max: 1.590 to 1.591 V; vce_on_max_v 1.588 to 1.589 V.
   * - FC5
     - Q1 current +9.7% at fast_cold, -12 to +16% over 16 samples at tt;
       Qref's base path of 36 kohm over the 10 kohm cap.
     - minor
     - Matched cascode bias for the NMOS copy, Qref at 300 uA for the
       two-cell Q1, Qref placed between Q1's cells. Qref keeps a 24 kohm base
       path, because its Vce is refcol, at most 0.91 V in any state, well
       below BVCEO (1.4 V), and it is held at Vce = 0 in power-down.
     - ``make currents`` at f6f91b3 (schematic): Q1 5.93, 4.45, 6.65, 4.97
       and 7.36 mA against 6.00, 4.66, 7.16, 4.66 and 7.16 mA (-7.1% to
       +6.7%). Over 16 samples at tt (same bench) Q1 runs from 4.90 to 6.98 mA, sigma 9.0%,
       set by the kit's per-instance HBT area spread (doc/failures.rst 3.7).
   * - FC6
     - The design equations printed NF 1.30 dB at 4.5 GHz against 2.06 dB
       from .noise: the collector shot term was an order of magnitude low.
     - minor
     - Noise equations rewritten as the two-port noise of the stage, every
       source referred to Q1's base through the feedback and the lossy ladder.
     - tests/test_design_sim.py holds the equations within 0.1 dB of .noise
       at tt at every point from 3.1 to 5.8 GHz (schematic). Passes.
   * - FC7
     - Neither the bias servo's stability nor start-up from a supply ramp was
       judged.
     - serious
     - Start-up bench prints the settled 4.5 GHz gain after a ramp from all-zero
       nodes with en high; command bench loop breaks the servo at M1's gate
       with Tian's probe, found by its nets in the served netlist.
     - Rows startup 15.90 to 19.15 dB, startup_mismatch 16.87 to 17.94 dB, bias_loop
       57.1 to 70.6 degrees. tests/test_loop.py holds the margin on a synthetic loop of
       known margin. An earlier loop bench run showed the servo positive
       below 1 MHz with a long-channel PMOS copy (doc/failures.rst 3.8).
   * - FC8
     - lna_bias.sch was typed out by a script though the cell is not regular.
     - minor
     - The schematic is edited like the other cells, with its reasons beside
       the devices; the generator is gone.
     - Reading of xschem/lna_bias.sch.
   * - FC9
     - At slow_hot with bcs passives S21 was 14.23 dB and NF 3.13 dB.
     - serious
     - The locked corners cross passives against transistors; the gain was
       raised as for FC3.
     - Every row at the five locked corners on the extracted core, section 6
       and the README.

The changes made for these findings alter the architecture (two-cell Q1,
foot switches under the follower sink and its reference, an RC-delayed
power-down switch, the held MFB gate drive). They were checked by the runs
above and reviewed afterwards by a reviewing agent that had no part in them
(section 7).

5 Crossings
===========

The sp, stability, noise, wake, breakdown, loop and start-up benches of the
sign-off (not the model and power benches, and no mismatch samples) were run
at the crossings that the specification's ranges allow
and the five corners leave out, with ``make crossings``
(crossings/lna_crossings.toml) on commit 889f3aa, on the extraction of the
core as in the sign-off. It ended SIGNOFF PASS: every row was met, so no case
was added to the project's own rows. The table below lists the figures of
that run.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure, extracted core
     - ff, 1.425 V, 85 C
     - all slow, 85 C
     - all fast, -40 C
     - ss, bcs passives, -40 C
     - ff, wcs passives, 85 C
     - Limit
   * - S21 lowest (dB)
     - 16.51
     - 15.35
     - 17.20
     - 15.17
     - 17.62
     - at least 14
   * - S11 high gain highest (dB)
     - -14.2
     - -14.5
     - -14.9
     - -13.3
     - -15.2
     - at most -8
   * - S11 low gain highest (dB)
     - -15.9
     - -18.4
     - -14.8
     - -17.5
     - -16.0
     - at most -8
   * - Gain step (dB)
     - 10.40
     - 9.52
     - 10.83
     - 9.91
     - 10.39
     - 8 to 12
   * - NF highest (dB)
     - 2.69
     - 2.94
     - 1.88
     - 2.24
     - 2.52
     - at most 4.5
   * - mu lowest, high gain
     - 1.102
     - 1.086
     - 1.110
     - 1.098
     - 1.100
     - above 1
   * - mu lowest, low gain
     - 1.110
     - 1.091
     - 1.118
     - 1.105
     - 1.100
     - above 1
   * - Wake, high gain (ns)
     - 33
     - 38
     - 42
     - 43
     - 44
     - at most 200
   * - Wake, low gain (ns)
     - 30
     - 38
     - 36
     - 39
     - 39
     - at most 200
   * - Start-up gain (dB)
     - 17.47
     - 16.59
     - 18.13
     - 16.19
     - 18.76
     - at least 14
   * - Servo phase margin (deg)
     - 55.4
     - 65.0
     - 60.6
     - 60.2
     - 61.9
     - at least 45
   * - sg13_lv gate to channel at 1.575 V (V)
     - 1.633
     - 1.616
     - 1.621
     - 1.616
     - 1.624
     - at most 1.65
   * - HBT Vce highest at 1.575 V (V)
     - 1.591
     - 1.590
     - 1.591
     - 1.591
     - 1.592
     - at most 1.6
   * - Avalanche loop at 1.575 V
     - 0.037
     - 0.045
     - 0.033
     - 0.033
     - 0.035
     - at most 0.1
   * - Vbe held off in power-down, highest (V)
     - 0.203
     - 0.221
     - 0.203
     - 0.206
     - 0.217
     - at most 0.3

The breakdown figures are taken at 1.575 V at every crossing, as the row
asks, whatever the crossing's own supply.

6 Review of the model, the views and the second fault
=====================================================

The Verilog-A model (va/lna.va), its command bench (lnameas/model.py), the
two-tone run on the extracted core (lnameas/twotone.py), the Touchstone views
(lnameas/touchstone.py) and the second circuit fault were reviewed after they
were built, by reading the code and the run logs and by the runs named below.
Seven findings were raised (M1 to M7).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - M1
     - With its 1 ohm noise node referred to ground, the model lost the
       reactive part of the correlated noise in .noise, so Bopt was wrong.
     - serious
     - Every branch of the model is taken to vss (doc/failures.rst 6.1).
     - tests/test_model.py runs the compiled model at six source impedances
       and gets back Fmin, Rn and Yopt within 0.1%. The bench prints the
       model's NF at 50 ohm beside the core's: equal to 0.001 dB at every
       corner (``signoff run signoff/lna.toml`` on commit 4140013 (extracted core)).
   * - M2
     - A 1 F short in the source network made .noise scatter by 1e-3, and
       the noise-parameter fit failed above 16 GHz.
     - minor
     - 10 nF short, its reactance kept in the source impedance.
     - tests/test_noiseparams.py and tests/test_touchstone.py: resistive tees
       of known noise parameters through ngspice. Pass.
   * - M3
     - model_hg and model_lg compare S21 at 4.5 GHz, the frequency the
       two-port is fitted at, so they show that the card and the compiled
       model reproduce the core, not how far the model can be trusted across
       the band.
     - minor
     - The bench also prints the largest S21 difference from 3.1 to 5.8 GHz
       (s21_band_error_hg_db and s21_band_error_lg_db), and the datasheet
       states the model's band.
     - ``signoff run signoff/lna.toml`` on commit 4140013 (extracted core): 0.67 to 1.05 dB in high gain and 0.58 to 1.09 dB in low gain
       over the corners; 0.000 dB at 4.5 GHz.
   * - M4
     - A negative a3 made the model's output fold back beyond its peak, so a
       large input gave less output and the two-tone fundamental fell above
       -15 dBm.
     - minor
     - The gain stage holds its output at the peak (doc/failures.rst 6.3).
     - tests/test_model.py drives the compiled model past its peak: the
       fundamental does not fall. Passes.
   * - M5
     - The cubic term comes from a short single-tone sweep; a wrong node, a
       factor of two in the source amplitude or a sweep that had not settled
       would pass unseen into a3.
     - minor
     - The sweep's lowest level is held to the core's S21 in low gain and
       the bench stops beyond 0.2 dB; the levels that set a3 are those within
       1 dB of the small-signal gain.
     - sweep_gain_error_lg_db 0.011 to 0.027 dB over the corners (``signoff run signoff/lna.toml`` on commit 4140013 (extracted core)).
       tests/test_model.py recovers a3 from a synthetic cubic's sweep. Passes.
   * - M6
     - The model is a memoryless cubic, so its IIP3 can differ from the
       transistors' two-tone figure.
     - note
     - ``make twotone`` runs two tones 10 MHz apart on the extracted core at
       tt and compares.
     - ``make twotone`` on commit 5c6e0e4, tt: core -5.99 dBm, model -7.55 dBm
       (-30 dBm tones). The twotone bench on f6f91b3 at slow_cold and
       fast_cold: core -8.94 and -8.33 dBm, model -10.22 and -9.93 dBm. The
       model is 1.3 to 1.6 dB pessimistic at the three corners run.
   * - M7
     - The low-gain load switch made narrow, the example slip for a fault
       that moves a model figure, raised IIP3 here instead of lowering it,
       because the switch does not limit linearity.
     - note
     - The second fault is MP2's source on nsink, which leaves the step
       switches barely on (doc/failures.rst 6.4).
     - Fault switch_supply, ``signoff run signoff/lna.toml`` on commit 4140013 (extracted core): caught, iip3_lg -16.1 dBm at fast_cold
       (-13.2 dBm at tt).

7 Independent review of the last architecture changes
=====================================================

The architecture changes made for the review of the first cut (section 4:
two-cell Q1 with the re-centred ladder, foot switches under the follower sink
and its reference, the RC-delayed release of Moffref, and the held MFB gate
with MFD, MFP, MFG, CFG, CSW and MCLB) and the short-channel PMOS copy were
reviewed by a reviewing agent that had no part in them. It worked from the
schematics, the netlists and the documents, and ran operating points and
transients of its own on the schematic and on the extracted netlist that
signoff serves (one ngspice thread a run, fixed seed). It did not run the
loop, sp, noise, stability, wake or start-up benches, mismatch or the
crossings, and could not read the process specification, so the 1.65 V gate
limit and the 1.4 V BVCEO were taken from the project. Five findings were
raised (AR1 to AR5); the fixes were made and run afterwards.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - AR1
     - For about 5 ns after en rises nothing drives pgate, and cbias and
       copydrain lift it above vdd through Mcascode while Moffref still holds
       refcol low: Mpcopy's gate to drain reached 1.637 V at slow_cold on the
       extracted core, 13 mV under the 1.65 V limit. This set the slow_cold
       figure of lv_gate_max, which doc/failures.rst 1.4 had put on lowgainb.
     - minor
     - Cpgate, 0.3 pF MIM from pgate to vdd, in the schematic and the layout
       (doc/failures.rst 3.9). Core area unchanged.
     - Row lv_gate_max, ``signoff run signoff/lna.toml`` on commit 4140013 (extracted core): 1.616 to 1.637 V, now set by the
       settled low-gain edge (AR3). Loop bench 56.7 to 70.4 degrees, wake at
       most 52 ns (same run).
   * - AR2
     - Qref's base path of 24 kohm was kept because its Vce was said to stay
       at 0.91 V at most, but at wake refcol peaks at 1.54 V (slow_cold,
       schematic), above BVCEO for 3.6 to 6.7 ns while Qref carries about
       0.2 mA. Its avalanche loop was 0.030 to 0.035 in the reviewer's runs.
     - minor
     - The exception now rests on the avalanche figure, and the schematic
       note says so. The breakdown bench prints each HBT group's own highest
       Vce and avalanche loop (qref_vce_max_v, qref_avalanche_max).
     - qref_vce_max_v 1.44 to 1.55 V and qref_avalanche_max 0.035 to 0.050,
       which sets row avalanche_loop at every corner (``signoff run signoff/lna.toml`` on commit 4140013 (extracted core)).
       tests/test_breakdown.py holds each group's figures apart, in both
       orders. Passes.
   * - AR3
     - The breakdown bench never dropped lowgain from settled low gain while
       enabled. That edge put MLS at 1.6367 V at fast_hot on the extracted
       core, above the bench's own worst case there.
     - minor
     - The held sequence drops lowgain at 40 ns and raises it at 45 ns,
       ahead of power-down, with no longer run (doc/failures.rst 5.4).
     - Row lv_gate_max at the five corners (``signoff run signoff/lna.toml`` on commit 4140013 (extracted core)): 1.637 V at
       fast_hot on MLS, against 1.635 V before the edge was judged.
   * - AR4
     - The gain-mode change takes tens of nanoseconds (MP2 into CSW), and no
       figure stated it.
     - note
     - The wake bench also toggles lowgain from the enabled state in each
       direction and prints the time to within 1 dB of the new mode's
       settled gain (switch_to_hg_ns, switch_to_lg_ns).
     - switch_to_lg_ns 14.7 to 26.0 and switch_to_hg_ns 0.7 to 1.1 over the
       corners (``signoff run signoff/lna.toml`` on commit 4140013 (extracted core)). tests/test_envelope.py holds both on synthetic
       records of known settling. Pass.
   * - AR5
     - In power-down the iref pin sinks the whole reference current (about
       0.1 mA) to vss through Moffsink. The off-current row excludes it by its
       definition.
     - note
     - The power bench prints the pin's current in power-down
       (off_iref_ua), and the datasheet states that the reference source
       must be switched off with en to reach the off current.
     - off_iref_ua 121.3 to 122.3 uA at 85 C (``signoff run signoff/lna.toml`` on commit 4140013 (extracted core)); datasheet
       section 4.3.

The reviewer found these sound, with runs of its own: the foot switches'
headroom (124 mV above the sink's saturation at slow_cold and 1.425 V, the
two foot drops within 1 mV), power-down with the foot switches (every node
with a DC or leakage path, the DC off current no higher than the power
bench's reading), the delayed release of Moffref (refcol dips 3 to 8 mV
below vss at wake against 0.17 to 0.22 V without it, and no hazard with
power-down pulses of 3 to 40 ns or en edges of 5 to 50 ns), the held MFB gate
in every combination of en and lowgain edges tried (at most 1.623 V on the
schematic), and the two-cell Q1 with its ladder (``make design`` gives back
the netlist values).

8 Fault builds in the sign-off
==============================

A sign-off run of the lna configuration in CI failed its faults check on
commit afad836 with the core and its rows unchanged. One finding, from that
run's log and the runs below.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - SB1
     - The build of fault switch_supply stopped in the layout script with a
       Python traceback while step_polarity, built at the same time, passed.
       The kit's PCell library writes its preprocessed modules to one name in
       the system's temporary folder and deletes them after import, so two
       npn_pcell.py runs at once delete each other's file.
     - major
     - npn_pcell.py gives the library a temporary folder of its own; the
       layout script writes Python's whole report to its log; .ci/run sets
       PYTHON_EXE once for the main and the fault builds (doc/failures.rst
       7.1).
     - tests/test_layout.py starts eight npn_pcell.py runs at once on one
       TMPDIR: five failures in five runs without the fix, five passes with
       it. ``signoff run signoff/lna.toml --only faults`` on commit 9839301:
       both faults built and were caught (faults 2 of 2 passed).

9 Review of the drawn core for current
======================================

The first drawn core passed DRC, LVS and every row, yet its DC paths ran
through single via cuts, and its sign-off could not see it. Five findings
(RV1 to RV5) were raised on that core and its model. RV1, RV2 and RV5 are
closed by the redrawn core, the own current check and the wake bench. RV3
(the model) and RV4 (the time of CI) are answered in section 10. Unless a row says otherwise, the figures are from ``signoff run
signoff/lna_core.toml`` and ``signoff run signoff/lna.toml`` on commit
0e5d6fa (extracted core) and from ``make rules`` on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - RV1
     - Every via of the first drawn core was one 0.19 um cut (9 ohm, rated
       0.4 mA). Q1's return crossed one cut a level, about 27 to 34 ohm and
       15 to 18 times the cut's rating, and the vss track met the rest of
       the net through 4 Via3 cuts for 12.3 mA. A common resistance under
       Q1 in the served extraction took S21 at tt from 16.43 dB to 15.36 dB
       at 1 ohm and 7.46 dB at 13.5 ohm.
     - serious
     - The core was redrawn as an RF floorplan (doc/failures.rst 8.1): the
       signal in one row from rfb at the west edge to rfout at the east
       edge, Q1's emitter bars through Via2 arrays into a Metal3 to
       TopMetal1 strap, RL's halves on Q1's collector plates, TopMetal1
       rails and a vss plane, via arrays under every strap.
     - ``make rules``: 12 paths, 0 violations. Q1's return 0.040 ohm at
       85 C (budget 0.05), worst load 0.11 of a rating, Via2 to TopVia1 in
       clusters of 418 to 2360 cuts. Every row met at the five corners and
       the 16 samples. S21 is lowest at slow_hot, 15.02 dB
       (1.02 dB of margin), and 15.62 dB over the samples. The three
       faults were caught.
   * - RV2
     - Every row is judged on a capacitance-only extraction, which drops the
       wiring resistance. Magic's RC extraction joined pieces of vss by 1e12
       to 4e13 ohm.
     - serious
     - lnameas/current_check.py solves the resistive network of each DC path
       of layout/current_paths.toml from the GDS and judges every cut and
       line against section 2.15 of the SG13G2 Process Specification with
       two times margin, and each path's resistance against its budget. The
       RC extraction was tried again on the redrawn core (``make rc``).
     - tests/test_current_check.py (known-answer tests, among them a
       single cut per level failing, the same path with an array passing,
       a narrowed strap failing, a doubled resistance reading double, a
       missing layer, net or label and a garbled GDS failing). The RC
       extraction's large elements lie in parallel with low-resistance
       paths (doc/failures.rst 8.7), and its rows are judged in
       signoff/lna_rc.toml (RV26).
   * - RV5
     - Rows function and function_typical took the settled gain from the
       run that starts enabled, not from the enable edge.
     - minor
     - The wake bench takes wake.gain_hg_db from the end of the run that
       starts at the enable edge.
     - tests/test_envelope.py::test_wake_gain_comes_from_the_end_of_the_enable_run.
       Rows function and function_typical: 16.01 to
       19.33 dB over the corners, 17.70 dB at tt.
   * - RV26
     - One cut a level fed Q1's base (43.2 ohm) and the step branches (292,
       169 ohm), hidden by the capacitance extraction.
     - serious
     - Via arrays, hand-drawn branches (doc/failures.rst 8.11).
     - ``make rules`` 0.866, 8.0, 2.25 ohm; signoff/lna_rc.toml met.

The resistance budget was set on the schematic before the layout was drawn.
The budget benches (benches/budget.sp and benches/budget_noise.sp, ``make
budget``) place a series resistance in each DC path and in each signal path
and read S21, NF, the gain step and the follower's headroom. The tables below
are from ``make budget`` (schematic, slow_hot, slow_cold and fast_hot) on
commit 21fefb8, with each resistance alone and then every one at once. The
currents are the bench's own at fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Path
     - Current at fast_hot (mA)
     - Budget (ohm)
     - S21 cost at slow_hot (dB)
   * - Q1's emitter return
     - 7.30
     - 0.05
     - 0.045
   * - RL to vdd
     - 7.29
     - 0.3
     - -0.016
   * - Q2's collector
     - 7.18
     - 0.3
     - 0.002
   * - Sink return
     - 7.18
     - 0.3
     - 0.012
   * - vdd pin
     - 15.19
     - 0.3
     - 0.030
   * - vss pin
     - 15.31
     - 0.1
     - -0.013

The signal paths carry no DC. A series element of a branch may sit anywhere
in it, so the bench puts the base feed in lna_gain's rfb pin, the RFB branch
in lna_step's base pin and the RLS branch in lna_step's vss pin. Their costs
at slow_hot are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Path
     - Budget (ohm)
     - S21 cost (dB)
     - NF cost (dB)
     - Gain step change (dB)
   * - Base feed, Cb's top plate to Q1's base
     - 0.9
     - 0.091
     - 0.085
     - 0.000
   * - RFB branch, 10 % of RFB
     - 20
     - 0.003
     - 0.001
     - -0.214
   * - RLS branch, 10 % of RLS
     - 2.4
     - -0.004
     - 0.000
     - -0.191

Every budget at once costs 0.150 dB of S21 at slow_hot (0.158 dB at
slow_cold and 0.152 dB at fast_hot) and 0.085 dB of NF (0.064 and 0.091 dB).
With them, the follower's emitter falls from 0.2757 V to 0.2741 V at
slow_cold, and the sink's margin above saturation from 0.1239 V to 0.1209 V.
RL's resistance raises the load, so its cost is a small gain.

The redrawn core was then reviewed by a helper with no part in it, which read
the layout script, measured the GDS with the klayout module and read the
extraction (LVS matched uniquely). It ran ``make rules``, its own variants of
the current check and one sp run at tt, on commit d0a5a30. It did not run
DRC, any corner other than tt, the stability rows, ``make rc`` or ``make
budget``. Seven findings were raised (RV6 to RV12). The fixes and the runs
after them were made here.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - RV6
     - The check held the whole TopMetal1 polygon under a port label at
       0 V, so it never counted the run along TopMetal1 to the port. Measured
       to the label, Q1's return read 0.064 to 0.069 ohm against its budget
       of 0.05 (the check printed 0.026), and Q2's collector 0.296 to 0.302
       ohm against 0.3.
     - medium
     - A pin is now a 1 um square of metal at the label. The layout fills
       TopMetal1 between Q1's strap and the vss plane, and places the vss
       port on Q1's strap and the vdd port between RL and Q2.
     - tests/test_current_check.py::test_pin_is_the_spot_at_the_label (a
       40 um TopMetal1 strap reads Rs (39 - 2a/3) / w). ``make rules``:
       Q1's return 0.040 ohm, Q2's collector 0.192 ohm, RL 0.265 ohm.
   * - RV7
     - Nothing checked the 19-cut clusters on vdd and vss. On the sink
       return, Msw's 24 source columns crossed Via1 to Via4 in stacks of 11
       and 12 cuts, and the bias block's vdd link crossed TopVia1 through 4
       and 10 cuts. Every such cut was within its rating with two times
       margin.
     - medium
     - The check prints the largest cluster of the cuts that carry the
       current at each level (cuts less than 0.6 um apart), and a path with
       min_cluster fails below it. The four paths that carry the
       amplifier's currents on vdd and vss take min_cluster = 19. Msw's
       source columns now drop onto the plate over its ptap, whose arrays
       join them.
     - tests/test_current_check.py::test_largest_cluster (24 cuts as one
       array pass, as two arrays of 12 fail) and
       test_cuts_under_the_terminals_are_no_cluster. ``make rules``: the
       sink return crosses Via1 to Via4 in clusters of 180 and TopVia1 in
       140. The rule is not applied to the bias block's paths, whose MOS
       pins keep clusters of as few as 1 cut, at 0.32 of a rating at most.
   * - RV8
     - The check used the kit's typical resistances at 27 C, while the
       budgets are S21 costs at slow_hot. At 85 C the bias supply read 10.6
       ohm against its 10 ohm budget.
     - low
     - The path table states 85 C, and the check scales each metal by its
       temperature coefficient (section 2.13). No coefficient is given for
       the cuts, which stay typical. The bias supply link runs on TopMetal1
       as far as Cout.
     - tests/test_current_check.py::test_metal_at_temperature and
       test_cuts_stay_typical_when_hot. ``make rules``: bias supply 7.53
       ohm. The kit's largest sheet and cut resistances are not judged.
       With them the helper's run read up to 1.7 times the typical figures,
       and all the budgets together cost 0.061 dB of the 0.2 dB allowed.
   * - RV9
     - Q2's bases are fed from one end through the cells' 0.24 um Metal1
       base bars, about 31 ohm to the far end of Q2c, which the extraction
       cannot see.
     - low
     - No change. A ladder of 4.5, 11.5 and 11 ohm placed in the
       follower's base feed changed S21 by 0.004 dB and left mu unchanged.
     - ``signoff sim signoff/lna.toml sp`` and ``stability`` at slow_hot on
       the schematic of commit d0a5a30, with and without the ladder: S21
       16.468 and 16.464 dB, mu 1.1198 both.
   * - RV10
     - The follower's emitter carries 212 fF of wiring, 118 fF of it to the
       sink's foot node and 9.6 fF to reffoot.
     - low
     - No change. The emitter is driven by Q2's 1/gm, about 5 ohm, so its
       shunt capacitance costs little.
     - 212 fF from the emitter to vss in the schematic, same runs as RV9:
       S21 16.442 dB against 16.468 dB, mu 1.106 against 1.120.
   * - RV11
     - The check has no Contact level and no rppd body. RL's head contacts
       (29 a head at 3.7 mA) read 0.43 of their rating by the helper's
       count, closer to the limit than any figure that ``make rules``
       prints. Qref's emitter was not in the table.
     - low
     - Qref's emitter is a path of its own (qref_emitter, 2 ohm budget).
       Contacts and rppd bodies stay out of the check, and the row
       current_check_contacts of signoff/pending says so.
     - ``make rules``: Qref's emitter 0.833 ohm, 0.08 of a rating.
   * - RV12
     - The README's core table dated from before the redraw (61758 um2,
       1172 fF).
     - low
     - The README and the datasheet take the figures of the sign-off run
       named above.
     - README section 2, datasheet section 7.

10 Review of the model and the time of CI
=========================================

The model was rebuilt from the design's equations and fitted from runs of the
leaf cells (datasheet section 8), and the time of each bench was measured.
Unless a row says otherwise, the figures are from ``signoff sim
signoff/lna.toml model`` at the five corners on commit 33b8ce0 (extracted
core), which the same bench at tt on commit 022bba0 gave again to the last
digit.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - RV3
     - Rows model_hg and model_lg read 0.000 dB at every corner, because the
       two-port was solved from the extracted core's S-parameters at
       4.5 GHz and compared with them there. Across the band the model was
       off by up to 1.09 dB.
     - serious
     - va/lna.va is written as the ladder, the stage's series R_in and C_in
       and its transimpedance through CF + RF into RL, the step network per
       mode, the follower and Cout. Its parameters come from runs of
       lna_gain, lna_step, lna_follower and lna_bias at the corner and the
       extraction's wiring. The core's S-parameters are only the rows'
       reference.
     - Rows model_hg 0.018 to 0.034 dB and model_lg 0.095 to 0.101 dB over
       the five corners, band error at most 0.66 dB.
       tests/test_model.py::test_model_from_blocks_with_a_high_load_misses_the_core
       (RL 20 % high: 0.55 dB in high gain, beyond the row, and 0.26 dB in
       low gain) and test_comparison_one_db_apart_reads_one_db (both
       orders). A 290 ohm AC load added at the collector of a copy of
       benches/model_gain.sp, at tt: RL read 48.2 ohm and model_hg
       0.681 dB, so the row failed.
   * - RV4
     - CI took 36 minutes against the aim of 30, with no time given for
       each bench.
     - minor
     - The redrawn core's extraction halved the capacitors (747 to 369), and
       the README gives each bench's time at tt and the CI time of the run
       it names. No bench was shortened, so no figure moved.
     - ``time bash .ci/run`` in a fresh clone with an empty HOME on 8 cores:
       856 s and 73.4 CPU minutes on commit 7e3aba8, and 713 s and 62.1 CPU
       minutes on commit ec4b265 after the model bench's sweeps went to a
       4 ps step (its figures before and after at tt, slow_hot and fast_hot
       in README section 5, within 0.008 dB). Both configurations ended
       SIGNOFF PASS.

The model and the time of CI were then reviewed by a helper with no part in
them, on commit 022bba0. It read va/lna.va, lnameas/model.py, the block
benches, the tests and the documents, ran tests/test_model.py, the model bench
at tt, the bench on a schematic core, a copy of the gain-stage bench with a
290 ohm load at the collector, the switch_supply fault at tt and fast_cold
(model bench only, IIP3 -13.36 and -16.67 dBm), and longer runs of the sweep's
deck. It ran no other corner, no full sign-off and no CI. It found nothing
taken from the core's S-parameters, every block run going through the served
cells, and nothing in the benches or the sign-off configuration dropped or
eased. Thirteen findings were raised (RV13 to RV25). The fixes and the runs
after them were made here.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - RV13
     - The single-tone sweep reads each level 2.5 ns after its tone starts,
       while the stage's bias still moves under a strong tone. At -16 dBm the
       core's gain rose from 6.26 dB at 4.5 ns to 6.54 dB after 27 ns.
     - medium
     - No change. A settled sweep takes the bias shift of the strong levels
       into a cubic that tones of -30 dBm do not meet, so the model's IIP3
       would read above the core's two tones, and the sweep costs 2.6 to 5
       times the bench's CPU time. Datasheet section 8 states the effect.
     - Model bench at tt on copies of 022bba0 with the sweep to 12 and 27 ns:
       IIP3 -6.29 and -5.57 dBm against -7.50 dBm, and 422 and 817 s of CPU
       time. ``make twotone`` at the five corners on 022bba0: the core reads
       0.75 to 1.80 dB above the model (-6.05 dBm at tt).
   * - RV14
     - Datasheet section 8 and doc/failures.rst 6.5 gave the wiring of the
       node between RF and CF as the reason that CF reads 118 fF, and a
       schematic fit of CF 183 fF. The fit reads 121.5 fF on the schematic
       too.
     - medium
     - Both passages now say that the fit places Cmu at the outer base, so
       the conductance of the path behind the base resistance is taken into
       RF + CF, and that the admittance at 4.5 GHz is kept.
     - Model bench at tt with ``--schematic`` on a copy of 022bba0 with the
       wiring check turned off: RF 1572 ohm, CF 121.5 fF, Cmu 34.4 fF.
   * - RV15
     - The schematic figures of the model (within 0.01 dB and 0.006 dB of the
       core) named no run, and the bench refuses a schematic core.
     - medium
     - The bench keeps its check for the extraction's wiring, because the
       rows must not run on a core without it. The documents name the copy in
       which the check was turned off.
     - Same run as RV14: model_hg 0.005 dB, model_lg 0.006 dB.
   * - RV16
     - The README's run time of the model bench dated from the earlier model,
       and CI was not timed after the merge.
     - medium
     - The model bench and CI were timed again.
     - README section 5: the model bench at tt took 112 s on commit c5a59a4
       and 83 s on 6ffb29c; CI took 713 s and 62.1 CPU minutes on commit
       ec4b265.
   * - RV17
     - Row iip3_lg is in effect the cubic of the core's sweep, read back
       through the model's own gain, so a block error hardly moves it.
     - low
     - Stated in datasheet section 8.
     - The 290 ohm run of RV3: S21 moved by 0.66 dB, IIP3 from -7.50 to -7.47
       dBm.
   * - RV18
     - The test of RL 20 % high compares the model with itself, and only
       model_hg fails.
     - low
     - Datasheet section 8 says that only model_hg catches it. The 290 ohm
       run of RV3 checks the fit on the simulated gain stage.
     - test_model_from_blocks_with_a_high_load_misses_the_core.
   * - RV19
     - Garbled step and follower runs were not tested, only the gain stage's.
     - low
     - Tests with the columns of step_hg_base.txt, step_lg_base.txt and
       follower_col.txt swapped, and with their drive doubled.
     - tests/test_model.py::test_step_and_follower_runs_garbled_fail_or_move
       (six cases, each fails or moves a parameter of its block by more than
       10 %).
   * - RV20
     - The gain-stage runs simulated 3.2 GHz and never used it.
     - low
     - No change. ngspice's ``ac lin`` of two points from 4.5 to 5.8 GHz
       gives one point, and the model bench then failed, so the runs keep
       three evenly spaced points (doc/failures.rst 6.9).
     - Model bench at tt on commit 75fca60: ``gain_rfb.txt: no point at
       5.8e+09 Hz``, and the three points restored.
   * - RV21
     - The follower's gain and the cubic keep their magnitudes only, so the
       model's S21 phase at 4.5 GHz is 1.4 degrees (high gain) and 1.8
       degrees (low gain) from the core's.
     - low
     - No change, because no row reads the phase. Stated in datasheet section
       8.
     - Model bench at tt on 022bba0, S-parameter tables of core and model.
   * - RV22
     - A coupling between a core net and a leaf cell's inner net is taken to
       vss at both ends, about 20 fF of the collector's 71 fF at tt.
     - low
     - No change. Stated in datasheet section 8.
     - Served extraction of 022bba0 at tt, read by the helper.
   * - RV23
     - A compression point that the sweep did not reach was left out with a
       message only, and the core's at fast_hot lay 1.6 dB below the top
       level.
     - low
     - The low-gain sweep goes on to -10 dBm, and a missing compression point
       fails the bench.
     - Model bench at tt on commit c5a59a4 (112 s of wall time): P1dB
       -16.47 dBm for the core and -17.27 dBm for the model, as before the
       change. In the CI run of commit ec4b265 the core's point lies at
       -14.57 dBm at fast_hot, its highest, 4.6 dB below the top level
       (README section 2.1).
   * - RV24
     - The model's c_mu was cmu in design/, and the datasheet said every name
       was design/'s.
     - low
     - Renamed cmu. The datasheet names the parts that design/ names, and
       calls the others the model's own.
     - tests/test_model.py (72 tests passed on commit 75fca60, 73 with the
       sign test of RV25).
   * - RV25
     - The high-gain sweep compresses by only 0.17 dB at -29 dBm, so a3_hg
       rests on little compression and no high-gain compression point is
       printed. The README quoted the switch_supply fault's IIP3 from the
       earlier model.
     - low
     - No change to the sweep. The fault's figure is taken from the sign-off
       run, which first showed the fault uncaught; the cubic now takes the
       sign of the core's gain across the sweep (doc/failures.rst 6.10).
     - CI run of commit c5fe049: the fault went uncaught, because at
       slow_hot the model's cubic expanded and the bench gave no value
       (doc/failures.rst 6.10). After the cubic took the sign of the core's
       gain, ``signoff run signoff/lna.toml --only faults`` on commit 6ffb29c
       and the CI run of commit ec4b265 caught it: iip3_lg -16.67 dBm at
       fast_cold and -15.78 dBm at slow_cold (-13.37 dBm at tt). Known
       answers in tests/test_model.py::test_sweep_kappa_sign_follows_the_gain_not_the_real_part
       and test_cubic_at_the_collector.
