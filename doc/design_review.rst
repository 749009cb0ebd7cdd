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

Unless a row says otherwise, results are from the schematic (xschem netlists
with estimated wire loads) in the sign-off run ``signoff run
signoff/lna.toml`` within the CI run of 2026-12-24, at the five corners of the
specification.
No layout exists, so no result is from an extracted netlist.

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
     - Power bench Q1 current at each corner: 5.96, 4.49, 6.63, 5.11 and
       7.39 mA against 6.00, 4.66, 7.16, 4.66 and 7.16 mA (within 10%; fast_cold
       is +9.7%). Rows s21_hg, s11_hg, s11_lg met at all corners;
       s21_hg_mismatch 15.6 to 16.4 dB over 16 samples.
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
     - RF in series with CF. The first cut needs 1.2 kohm, above the plan's 0.5
       to 1 kohm, because Q1's own Cmu is in parallel with the RF branch.
     - Row s21_hg: 15.3 to 16.7 dB over the corners.
   * - DR5
     - The plan's breakdown rows could not fail, and the avalanche risk at wake
       was not judged.
     - serious
     - Breakdown bench at 1.575 V with a -10 dBm tone through power-down,
       enable, high gain, low gain, mode change and power-down; rows vce_max,
       held_off and avalanche_loop.
     - Rows met at all corners: Vce at most 1.591 V, power-down Vbe at most
       0.21 V, avalanche loop at most 0.047. The loop figure is judged on
       tone-period means where the device conducts and its Vbe and Vce are
       steady, because at state edges the terminal base current is charge
       moving through junction and block capacitances (lnameas/breakdown.py).
   * - DR6
     - The RFB switch channel is kicked below ground at power-down entry and
       the gate-to-channel voltage exceeds 1.65 V.
     - serious
     - Blocks in the ratio of the enable swings (3.4 to 1), bleeds of at most
       20 kohm, the switch next to the base block, slow switch turn-on, and
       MFB's gate driven a threshold below vdd by a source follower.
     - Breakdown bench prints lv_gate_max_v: 1.641 to 1.663 V, so the fast
       corners are still 8 to 13 mV above 1.65 V from edge overshoot. Listed
       in signoff/pending (lv_gate_rating); row gain_step met at all corners.
   * - DR7
     - Miller capacitance and bleed tails make the wake about 130 ns cold.
     - serious
     - Base time constant budgeted at 12 ns; bleeds at most 20 kohm; base-side
       block 0.5 pF.
     - Rows wake_hg and wake_lg: at most 49 and 44 ns (slow_cold). Harness
       base time constant 5.8 ns high gain and 7.9 ns low gain at tt.
   * - DR8
     - With an AC-coupled output mu is only 1.003 to 1.008 at 0.1 GHz.
     - minor
     - Rout of 1 kohm rppd from rfout to vss.
     - Rows mu_hg and mu_lg: 1.10 to 1.12 over the corners, set at 0.1 GHz.
   * - DR9
     - The sink leaks 1 to 13 uA at 85 C, and an early reading sees Cout
       recharging.
     - minor
     - off_ua is read 2 us after en falls.
     - Stretch row off_current: 1.4 uA (slow), 5.4 uA (tt), 18.5 uA (fast).
       Unmet and printed; it gates nothing. Listed in signoff/pending.
   * - DR10
     - Long wake and breakdown runs and faults at every corner take 105 to 170
       CPU minutes.
     - serious
     - Wake one 250 ns run and one 30 ns settled run a mode; breakdown windows
       of 20 ns; the fault aimed at the sp bench.
     - README section 5 gives the CI wall time and each bench's time at tt;
       the longest is the wake bench at 39 s, and CI took 58 s.
   * - R1
     - The only configuration is of kind models, so no row has to hold on the
       extracted core.
     - serious
     - The core is not drawn yet. Its configuration of kind analog, holding
       every transistor row on the extracted core at five corners with the
       coils in its benches, comes with the layout.
     - Not built yet: signoff/pending (drawn_core).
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
       iref to stay at Q1's density.
     - Rows s21_hg and s11_hg met at all corners (see DR1 and DR4).
   * - A2
     - With a wake-boost device in the bias servo, DC operating points from
       all-zero nodes failed at some corners and mismatch draws, and a
       transient start from all-zero nodes with en high ended with S21 near
       12 dB in 4 of 16 mismatch draws at tt.
     - serious
     - The boost device was removed; the clamp remains.
     - Every bench converges at all corners and samples in the sign-off run.
       ``make startup`` (schematic, outside CI): Q1 at 4.49 to 7.39 mA after a
       1 us supply ramp with en high at the five corners, and 5.26 to 6.98 mA
       over 16 samples at tt. The transient start from all-zero nodes was not
       repeated after the change.
