breakdown: every HBT and sg13_lv device through every state at 1.575 V
* ==============================================================================
* breakdown.sp: device voltages through every state with a tone
* ==============================================================================
* Typed out by benches/make_breakdown.py from the leaf netlists; edit that
* script, not this deck. A -10 dBm tone runs throughout both sequences.
*
* switched: power-down to 10 ns, en rises at 10 ns, lowgain rises at 50 ns
* and falls at 65 ns, en falls at 80 ns; power-down is judged from 100 ns.
* held: lowgain high from DC, en rises at 10 ns and falls at 50 ns; power-down
* is judged from 70 ns.
*
* Each sequence is run again with avc1 = 0 in every HBT, so that the post
* script can tell avalanche current from displacement current in the base.

.include $ROOT/spice/lna.spice
.include $ROOT/benches/fixture.spice

.param held = 0

* control pins through 1 kohm, 50 ps edges
Ven       ens 0       PULSE(0 {vdd} 10n 50p 50p {70n - 30n * held} 1u)
Ren       ens en      1k
Vlowgain  lgs 0       PULSE({held * vdd} {vdd} 50n 50p 50p 15n 1u)
Rlowgain  lgs lowgain 1k

* -10 dBm tone from 50 ohm
Vtone src   0     SIN(0 0.2 4.5e9)
Rsrc  src   rfin  50
Rload rfout 0     50
Cmix  rfout 0     150f

Xdut rfin rfout vdd 0 en lowgain iref lna

.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* switched
* ------------------------------------------------------------------------------
save @q.xdut.xcore.xgain.xq1a.qnpn13g2[ic] @q.xdut.xcore.xgain.xq1a.qnpn13g2[ib] @q.xdut.xcore.xgain.xq1b.qnpn13g2[ic] @q.xdut.xcore.xgain.xq1b.qnpn13g2[ib]
save v(xdut.xcore.col) v(xdut.xcore.base) @q.xdut.xcore.xfollow.xq2a.qnpn13g2[ic] @q.xdut.xcore.xfollow.xq2a.qnpn13g2[ib]
save @q.xdut.xcore.xfollow.xq2b.qnpn13g2[ic] @q.xdut.xcore.xfollow.xq2b.qnpn13g2[ib] @q.xdut.xcore.xfollow.xq2c.qnpn13g2[ic] @q.xdut.xcore.xfollow.xq2c.qnpn13g2[ib]
save v(vdd) v(xdut.xcore.xfollow.emitter) @q.xdut.xcore.xbias.xqref.qnpn13g2[ic] @q.xdut.xcore.xbias.xqref.qnpn13g2[ib]
save v(xdut.xcore.xbias.refcol) v(xdut.xcore.xbias.refbase) v(xdut.xcore.xstep.fbsw) v(xdut.xcore.xstep.fbgate)
save v(xdut.xcore.xstep.fbbase) v(xdut.xcore.xstep.loadsw) v(xdut.xcore.xstep.switch) v(xdut.xcore.xstep.lowgainb)
save v(lowgain) v(xdut.xcore.nsink) v(xdut.xcore.xfollow.sinkfoot) v(en)
save v(xdut.xcore.xbias.mirror) v(xdut.xcore.xbias.drive) v(xdut.xcore.xbias.tail) v(xdut.xcore.xbias.tailfoot)
save v(xdut.xcore.xbias.reffoot) v(xdut.xcore.xbias.copydrain) v(xdut.xcore.xbias.pgate) v(xdut.xcore.xbias.cbias)
save v(xdut.xcore.xbias.en_n) v(xdut.xcore.xbias.stackmid) v(xdut.xcore.bias) v(xdut.xcore.xbias.offhold)
tran 4p 110n 0 8p

let pdwin = (time lt 10n) + (time gt 100n)
let q1_vce = v(xdut.xcore.col)
let q1_vbe = v(xdut.xcore.base)
let q1_ic = @q.xdut.xcore.xgain.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xgain.xq1b.qnpn13g2[ic]
let q1_ib = @q.xdut.xcore.xgain.xq1a.qnpn13g2[ib] + @q.xdut.xcore.xgain.xq1b.qnpn13g2[ib]
let q1_rbase = 1204.8 + 0 * time
let q2_vce = v(vdd) - v(xdut.xcore.xfollow.emitter)
let q2_vbe = v(xdut.xcore.col) - v(xdut.xcore.xfollow.emitter)
let q2_ic = @q.xdut.xcore.xfollow.xq2a.qnpn13g2[ic] + @q.xdut.xcore.xfollow.xq2b.qnpn13g2[ic] + @q.xdut.xcore.xfollow.xq2c.qnpn13g2[ic]
let q2_ib = @q.xdut.xcore.xfollow.xq2a.qnpn13g2[ib] + @q.xdut.xcore.xfollow.xq2b.qnpn13g2[ib] + @q.xdut.xcore.xfollow.xq2c.qnpn13g2[ib]
let q2_rbase = 54.8 + 0 * time
let qref_vce = v(xdut.xcore.xbias.refcol)
let qref_vbe = v(xdut.xcore.xbias.refbase)
let qref_ic = @q.xdut.xcore.xbias.xqref.qnpn13g2[ic]
let qref_ib = @q.xdut.xcore.xbias.xqref.qnpn13g2[ib]
let qref_rbase = 24131.6 + 0 * time
let step_mfb_vgs = v(xdut.xcore.xstep.fbgate) - v(xdut.xcore.xstep.fbbase)
let step_mfb_vgd = v(xdut.xcore.xstep.fbgate) - v(xdut.xcore.xstep.fbsw)
let step_mls_vgs = v(xdut.xcore.xstep.switch)
let step_mls_vgd = v(xdut.xcore.xstep.switch) - v(xdut.xcore.xstep.loadsw)
let step_mp1_vgs = v(lowgain) - v(vdd)
let step_mp1_vgd = v(lowgain) - v(xdut.xcore.xstep.lowgainb)
let step_mn1_vgs = v(lowgain)
let step_mn1_vgd = v(lowgain) - v(xdut.xcore.xstep.lowgainb)
let step_mp2_vgs = v(xdut.xcore.xstep.lowgainb) - v(vdd)
let step_mp2_vgd = v(xdut.xcore.xstep.lowgainb) - v(xdut.xcore.xstep.switch)
let step_mn2_vgs = v(xdut.xcore.xstep.lowgainb)
let step_mn2_vgd = v(xdut.xcore.xstep.lowgainb) - v(xdut.xcore.xstep.switch)
let step_mfd_vgs = v(xdut.xcore.xstep.switch) - v(xdut.xcore.xstep.fbgate)
let step_mfd_vgd = v(xdut.xcore.xstep.switch) - v(vdd)
let step_mfp_vgs = v(xdut.xcore.xstep.lowgainb)
let step_mfp_vgd = v(xdut.xcore.xstep.lowgainb) - v(xdut.xcore.xstep.fbgate)
let step_mfg_vgs = v(xdut.xcore.nsink)
let step_mfg_vgd = v(xdut.xcore.nsink) - v(xdut.xcore.xstep.fbgate)
let follow_msink1_vgs = v(xdut.xcore.nsink) - v(xdut.xcore.xfollow.sinkfoot)
let follow_msink1_vgd = v(xdut.xcore.nsink) - v(xdut.xcore.xfollow.emitter)
let follow_msink2_vgs = v(xdut.xcore.nsink) - v(xdut.xcore.xfollow.sinkfoot)
let follow_msink2_vgd = v(xdut.xcore.nsink) - v(xdut.xcore.xfollow.emitter)
let follow_msink3_vgs = v(xdut.xcore.nsink) - v(xdut.xcore.xfollow.sinkfoot)
let follow_msink3_vgd = v(xdut.xcore.nsink) - v(xdut.xcore.xfollow.emitter)
let follow_msink4_vgs = v(xdut.xcore.nsink) - v(xdut.xcore.xfollow.sinkfoot)
let follow_msink4_vgd = v(xdut.xcore.nsink) - v(xdut.xcore.xfollow.emitter)
let follow_msw_vgs = v(en)
let follow_msw_vgd = v(en) - v(xdut.xcore.xfollow.sinkfoot)
let bias_m3_vgs = v(xdut.xcore.xbias.mirror) - v(vdd)
let bias_m3_vgd = v(xdut.xcore.xbias.mirror) - v(xdut.xcore.xbias.mirror)
let bias_m4_vgs = v(xdut.xcore.xbias.mirror) - v(vdd)
let bias_m4_vgd = v(xdut.xcore.xbias.mirror) - v(xdut.xcore.xbias.drive)
let bias_m1_vgs = v(xdut.xcore.xbias.refcol) - v(xdut.xcore.xbias.tail)
let bias_m1_vgd = v(xdut.xcore.xbias.refcol) - v(xdut.xcore.xbias.mirror)
let bias_m2_vgs = v(xdut.xcore.xbias.drive) - v(xdut.xcore.xbias.tail)
let bias_m2_vgd = v(xdut.xcore.xbias.drive) - v(xdut.xcore.xbias.drive)
let bias_mtail_vgs = v(en)
let bias_mtail_vgd = v(en) - v(xdut.xcore.xbias.tailfoot)
let bias_mclamp_vgs = v(xdut.xcore.xbias.refcol) - v(xdut.xcore.xbias.drive)
let bias_mclamp_vgd = v(xdut.xcore.xbias.refcol) - v(xdut.xcore.xbias.refcol)
let bias_mref_vgs = v(xdut.xcore.nsink) - v(xdut.xcore.xbias.reffoot)
let bias_mref_vgd = v(xdut.xcore.nsink) - v(xdut.xcore.nsink)
let bias_mcopy_vgs = v(xdut.xcore.nsink) - v(xdut.xcore.xbias.reffoot)
let bias_mcopy_vgd = v(xdut.xcore.nsink) - v(xdut.xcore.xbias.copydrain)
let bias_mrefsw_vgs = v(en)
let bias_mrefsw_vgd = v(en) - v(xdut.xcore.xbias.reffoot)
let bias_mcascode_vgs = v(xdut.xcore.xbias.cbias) - v(xdut.xcore.xbias.copydrain)
let bias_mcascode_vgd = v(xdut.xcore.xbias.cbias) - v(xdut.xcore.xbias.pgate)
let bias_mpdiode_vgs = v(xdut.xcore.xbias.pgate) - v(vdd)
let bias_mpdiode_vgd = v(xdut.xcore.xbias.pgate) - v(xdut.xcore.xbias.pgate)
let bias_mpcopy_vgs = v(xdut.xcore.xbias.pgate) - v(vdd)
let bias_mpcopy_vgd = v(xdut.xcore.xbias.pgate) - v(xdut.xcore.xbias.refcol)
let bias_mpstack_vgs = v(xdut.xcore.xbias.pgate) - v(vdd)
let bias_mpstack_vgd = v(xdut.xcore.xbias.pgate) - v(xdut.xcore.xbias.cbias)
let bias_mstart_vgs = v(xdut.xcore.xbias.en_n) - v(vdd)
let bias_mstart_vgd = v(xdut.xcore.xbias.en_n) - v(xdut.xcore.xbias.cbias)
let bias_mstacktop_vgs = v(xdut.xcore.xbias.cbias) - v(xdut.xcore.xbias.stackmid)
let bias_mstacktop_vgd = v(xdut.xcore.xbias.cbias) - v(xdut.xcore.xbias.cbias)
let bias_mstackfoot_vgs = v(xdut.xcore.xbias.stackmid)
let bias_mstackfoot_vgd = v(xdut.xcore.xbias.stackmid) - v(xdut.xcore.xbias.stackmid)
let bias_minvp_vgs = v(en) - v(vdd)
let bias_minvp_vgd = v(en) - v(xdut.xcore.xbias.en_n)
let bias_minvn_vgs = v(en)
let bias_minvn_vgd = v(en) - v(xdut.xcore.xbias.en_n)
let bias_moffbias_vgs = v(xdut.xcore.xbias.en_n)
let bias_moffbias_vgd = v(xdut.xcore.xbias.en_n) - v(xdut.xcore.bias)
let bias_moffdrive_vgs = v(xdut.xcore.xbias.en_n)
let bias_moffdrive_vgd = v(xdut.xcore.xbias.en_n) - v(xdut.xcore.xbias.drive)
let bias_moffsink_vgs = v(xdut.xcore.xbias.en_n)
let bias_moffsink_vgd = v(xdut.xcore.xbias.en_n) - v(xdut.xcore.nsink)
let bias_moffref_vgs = v(xdut.xcore.xbias.offhold)
let bias_moffref_vgd = v(xdut.xcore.xbias.offhold) - v(xdut.xcore.xbias.refcol)
let bias_moffpgate_vgs = v(en) - v(vdd)
let bias_moffpgate_vgd = v(en) - v(xdut.xcore.xbias.pgate)

wrdata switched.txt pdwin
+ q1_vce q1_vbe q1_ic q1_ib q1_rbase q2_vce
+ q2_vbe q2_ic q2_ib q2_rbase qref_vce qref_vbe
+ qref_ic qref_ib qref_rbase step_mfb_vgs step_mfb_vgd step_mls_vgs
+ step_mls_vgd step_mp1_vgs step_mp1_vgd step_mn1_vgs step_mn1_vgd step_mp2_vgs
+ step_mp2_vgd step_mn2_vgs step_mn2_vgd step_mfd_vgs step_mfd_vgd step_mfp_vgs
+ step_mfp_vgd step_mfg_vgs step_mfg_vgd follow_msink1_vgs follow_msink1_vgd follow_msink2_vgs
+ follow_msink2_vgd follow_msink3_vgs follow_msink3_vgd follow_msink4_vgs follow_msink4_vgd follow_msw_vgs
+ follow_msw_vgd bias_m3_vgs bias_m3_vgd bias_m4_vgs bias_m4_vgd bias_m1_vgs
+ bias_m1_vgd bias_m2_vgs bias_m2_vgd bias_mtail_vgs bias_mtail_vgd bias_mclamp_vgs
+ bias_mclamp_vgd bias_mref_vgs bias_mref_vgd bias_mcopy_vgs bias_mcopy_vgd bias_mrefsw_vgs
+ bias_mrefsw_vgd bias_mcascode_vgs bias_mcascode_vgd bias_mpdiode_vgs bias_mpdiode_vgd bias_mpcopy_vgs
+ bias_mpcopy_vgd bias_mpstack_vgs bias_mpstack_vgd bias_mstart_vgs bias_mstart_vgd bias_mstacktop_vgs
+ bias_mstacktop_vgd bias_mstackfoot_vgs bias_mstackfoot_vgd bias_minvp_vgs bias_minvp_vgd bias_minvn_vgs
+ bias_minvn_vgd bias_moffbias_vgs bias_moffbias_vgd bias_moffdrive_vgs bias_moffdrive_vgd bias_moffsink_vgs
+ bias_moffsink_vgd bias_moffref_vgs bias_moffref_vgd bias_moffpgate_vgs bias_moffpgate_vgd

* avalanche off
altermod @xdut.xcore.xgain.xq1a:npn13g2_nx_vbic[avc1] = 0
altermod @xdut.xcore.xgain.xq1b:npn13g2_nx_vbic[avc1] = 0
altermod @xdut.xcore.xfollow.xq2a:npn13g2_nx_vbic[avc1] = 0
altermod @xdut.xcore.xfollow.xq2b:npn13g2_nx_vbic[avc1] = 0
altermod @xdut.xcore.xfollow.xq2c:npn13g2_nx_vbic[avc1] = 0
altermod @xdut.xcore.xbias.xqref:npn13g2_nx_vbic[avc1] = 0
tran 4p 110n 0 8p
let q1_ic = @q.xdut.xcore.xgain.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xgain.xq1b.qnpn13g2[ic]
let q1_ib = @q.xdut.xcore.xgain.xq1a.qnpn13g2[ib] + @q.xdut.xcore.xgain.xq1b.qnpn13g2[ib]
let q2_ic = @q.xdut.xcore.xfollow.xq2a.qnpn13g2[ic] + @q.xdut.xcore.xfollow.xq2b.qnpn13g2[ic] + @q.xdut.xcore.xfollow.xq2c.qnpn13g2[ic]
let q2_ib = @q.xdut.xcore.xfollow.xq2a.qnpn13g2[ib] + @q.xdut.xcore.xfollow.xq2b.qnpn13g2[ib] + @q.xdut.xcore.xfollow.xq2c.qnpn13g2[ib]
let qref_ic = @q.xdut.xcore.xbias.xqref.qnpn13g2[ic]
let qref_ib = @q.xdut.xcore.xbias.xqref.qnpn13g2[ib]
wrdata switched_noavl.txt q1_ic q1_ib q2_ic q2_ib qref_ic qref_ib


* ------------------------------------------------------------------------------
* held
* ------------------------------------------------------------------------------
alterparam held = 1
reset
save @q.xdut.xcore.xgain.xq1a.qnpn13g2[ic] @q.xdut.xcore.xgain.xq1a.qnpn13g2[ib] @q.xdut.xcore.xgain.xq1b.qnpn13g2[ic] @q.xdut.xcore.xgain.xq1b.qnpn13g2[ib]
save v(xdut.xcore.col) v(xdut.xcore.base) @q.xdut.xcore.xfollow.xq2a.qnpn13g2[ic] @q.xdut.xcore.xfollow.xq2a.qnpn13g2[ib]
save @q.xdut.xcore.xfollow.xq2b.qnpn13g2[ic] @q.xdut.xcore.xfollow.xq2b.qnpn13g2[ib] @q.xdut.xcore.xfollow.xq2c.qnpn13g2[ic] @q.xdut.xcore.xfollow.xq2c.qnpn13g2[ib]
save v(vdd) v(xdut.xcore.xfollow.emitter) @q.xdut.xcore.xbias.xqref.qnpn13g2[ic] @q.xdut.xcore.xbias.xqref.qnpn13g2[ib]
save v(xdut.xcore.xbias.refcol) v(xdut.xcore.xbias.refbase) v(xdut.xcore.xstep.fbsw) v(xdut.xcore.xstep.fbgate)
save v(xdut.xcore.xstep.fbbase) v(xdut.xcore.xstep.loadsw) v(xdut.xcore.xstep.switch) v(xdut.xcore.xstep.lowgainb)
save v(lowgain) v(xdut.xcore.nsink) v(xdut.xcore.xfollow.sinkfoot) v(en)
save v(xdut.xcore.xbias.mirror) v(xdut.xcore.xbias.drive) v(xdut.xcore.xbias.tail) v(xdut.xcore.xbias.tailfoot)
save v(xdut.xcore.xbias.reffoot) v(xdut.xcore.xbias.copydrain) v(xdut.xcore.xbias.pgate) v(xdut.xcore.xbias.cbias)
save v(xdut.xcore.xbias.en_n) v(xdut.xcore.xbias.stackmid) v(xdut.xcore.bias) v(xdut.xcore.xbias.offhold)
tran 4p 80n 0 8p

let pdwin = (time lt 10n) + (time gt 70n)
let q1_vce = v(xdut.xcore.col)
let q1_vbe = v(xdut.xcore.base)
let q1_ic = @q.xdut.xcore.xgain.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xgain.xq1b.qnpn13g2[ic]
let q1_ib = @q.xdut.xcore.xgain.xq1a.qnpn13g2[ib] + @q.xdut.xcore.xgain.xq1b.qnpn13g2[ib]
let q1_rbase = 1204.8 + 0 * time
let q2_vce = v(vdd) - v(xdut.xcore.xfollow.emitter)
let q2_vbe = v(xdut.xcore.col) - v(xdut.xcore.xfollow.emitter)
let q2_ic = @q.xdut.xcore.xfollow.xq2a.qnpn13g2[ic] + @q.xdut.xcore.xfollow.xq2b.qnpn13g2[ic] + @q.xdut.xcore.xfollow.xq2c.qnpn13g2[ic]
let q2_ib = @q.xdut.xcore.xfollow.xq2a.qnpn13g2[ib] + @q.xdut.xcore.xfollow.xq2b.qnpn13g2[ib] + @q.xdut.xcore.xfollow.xq2c.qnpn13g2[ib]
let q2_rbase = 54.8 + 0 * time
let qref_vce = v(xdut.xcore.xbias.refcol)
let qref_vbe = v(xdut.xcore.xbias.refbase)
let qref_ic = @q.xdut.xcore.xbias.xqref.qnpn13g2[ic]
let qref_ib = @q.xdut.xcore.xbias.xqref.qnpn13g2[ib]
let qref_rbase = 24131.6 + 0 * time
let step_mfb_vgs = v(xdut.xcore.xstep.fbgate) - v(xdut.xcore.xstep.fbbase)
let step_mfb_vgd = v(xdut.xcore.xstep.fbgate) - v(xdut.xcore.xstep.fbsw)
let step_mls_vgs = v(xdut.xcore.xstep.switch)
let step_mls_vgd = v(xdut.xcore.xstep.switch) - v(xdut.xcore.xstep.loadsw)
let step_mp1_vgs = v(lowgain) - v(vdd)
let step_mp1_vgd = v(lowgain) - v(xdut.xcore.xstep.lowgainb)
let step_mn1_vgs = v(lowgain)
let step_mn1_vgd = v(lowgain) - v(xdut.xcore.xstep.lowgainb)
let step_mp2_vgs = v(xdut.xcore.xstep.lowgainb) - v(vdd)
let step_mp2_vgd = v(xdut.xcore.xstep.lowgainb) - v(xdut.xcore.xstep.switch)
let step_mn2_vgs = v(xdut.xcore.xstep.lowgainb)
let step_mn2_vgd = v(xdut.xcore.xstep.lowgainb) - v(xdut.xcore.xstep.switch)
let step_mfd_vgs = v(xdut.xcore.xstep.switch) - v(xdut.xcore.xstep.fbgate)
let step_mfd_vgd = v(xdut.xcore.xstep.switch) - v(vdd)
let step_mfp_vgs = v(xdut.xcore.xstep.lowgainb)
let step_mfp_vgd = v(xdut.xcore.xstep.lowgainb) - v(xdut.xcore.xstep.fbgate)
let step_mfg_vgs = v(xdut.xcore.nsink)
let step_mfg_vgd = v(xdut.xcore.nsink) - v(xdut.xcore.xstep.fbgate)
let follow_msink1_vgs = v(xdut.xcore.nsink) - v(xdut.xcore.xfollow.sinkfoot)
let follow_msink1_vgd = v(xdut.xcore.nsink) - v(xdut.xcore.xfollow.emitter)
let follow_msink2_vgs = v(xdut.xcore.nsink) - v(xdut.xcore.xfollow.sinkfoot)
let follow_msink2_vgd = v(xdut.xcore.nsink) - v(xdut.xcore.xfollow.emitter)
let follow_msink3_vgs = v(xdut.xcore.nsink) - v(xdut.xcore.xfollow.sinkfoot)
let follow_msink3_vgd = v(xdut.xcore.nsink) - v(xdut.xcore.xfollow.emitter)
let follow_msink4_vgs = v(xdut.xcore.nsink) - v(xdut.xcore.xfollow.sinkfoot)
let follow_msink4_vgd = v(xdut.xcore.nsink) - v(xdut.xcore.xfollow.emitter)
let follow_msw_vgs = v(en)
let follow_msw_vgd = v(en) - v(xdut.xcore.xfollow.sinkfoot)
let bias_m3_vgs = v(xdut.xcore.xbias.mirror) - v(vdd)
let bias_m3_vgd = v(xdut.xcore.xbias.mirror) - v(xdut.xcore.xbias.mirror)
let bias_m4_vgs = v(xdut.xcore.xbias.mirror) - v(vdd)
let bias_m4_vgd = v(xdut.xcore.xbias.mirror) - v(xdut.xcore.xbias.drive)
let bias_m1_vgs = v(xdut.xcore.xbias.refcol) - v(xdut.xcore.xbias.tail)
let bias_m1_vgd = v(xdut.xcore.xbias.refcol) - v(xdut.xcore.xbias.mirror)
let bias_m2_vgs = v(xdut.xcore.xbias.drive) - v(xdut.xcore.xbias.tail)
let bias_m2_vgd = v(xdut.xcore.xbias.drive) - v(xdut.xcore.xbias.drive)
let bias_mtail_vgs = v(en)
let bias_mtail_vgd = v(en) - v(xdut.xcore.xbias.tailfoot)
let bias_mclamp_vgs = v(xdut.xcore.xbias.refcol) - v(xdut.xcore.xbias.drive)
let bias_mclamp_vgd = v(xdut.xcore.xbias.refcol) - v(xdut.xcore.xbias.refcol)
let bias_mref_vgs = v(xdut.xcore.nsink) - v(xdut.xcore.xbias.reffoot)
let bias_mref_vgd = v(xdut.xcore.nsink) - v(xdut.xcore.nsink)
let bias_mcopy_vgs = v(xdut.xcore.nsink) - v(xdut.xcore.xbias.reffoot)
let bias_mcopy_vgd = v(xdut.xcore.nsink) - v(xdut.xcore.xbias.copydrain)
let bias_mrefsw_vgs = v(en)
let bias_mrefsw_vgd = v(en) - v(xdut.xcore.xbias.reffoot)
let bias_mcascode_vgs = v(xdut.xcore.xbias.cbias) - v(xdut.xcore.xbias.copydrain)
let bias_mcascode_vgd = v(xdut.xcore.xbias.cbias) - v(xdut.xcore.xbias.pgate)
let bias_mpdiode_vgs = v(xdut.xcore.xbias.pgate) - v(vdd)
let bias_mpdiode_vgd = v(xdut.xcore.xbias.pgate) - v(xdut.xcore.xbias.pgate)
let bias_mpcopy_vgs = v(xdut.xcore.xbias.pgate) - v(vdd)
let bias_mpcopy_vgd = v(xdut.xcore.xbias.pgate) - v(xdut.xcore.xbias.refcol)
let bias_mpstack_vgs = v(xdut.xcore.xbias.pgate) - v(vdd)
let bias_mpstack_vgd = v(xdut.xcore.xbias.pgate) - v(xdut.xcore.xbias.cbias)
let bias_mstart_vgs = v(xdut.xcore.xbias.en_n) - v(vdd)
let bias_mstart_vgd = v(xdut.xcore.xbias.en_n) - v(xdut.xcore.xbias.cbias)
let bias_mstacktop_vgs = v(xdut.xcore.xbias.cbias) - v(xdut.xcore.xbias.stackmid)
let bias_mstacktop_vgd = v(xdut.xcore.xbias.cbias) - v(xdut.xcore.xbias.cbias)
let bias_mstackfoot_vgs = v(xdut.xcore.xbias.stackmid)
let bias_mstackfoot_vgd = v(xdut.xcore.xbias.stackmid) - v(xdut.xcore.xbias.stackmid)
let bias_minvp_vgs = v(en) - v(vdd)
let bias_minvp_vgd = v(en) - v(xdut.xcore.xbias.en_n)
let bias_minvn_vgs = v(en)
let bias_minvn_vgd = v(en) - v(xdut.xcore.xbias.en_n)
let bias_moffbias_vgs = v(xdut.xcore.xbias.en_n)
let bias_moffbias_vgd = v(xdut.xcore.xbias.en_n) - v(xdut.xcore.bias)
let bias_moffdrive_vgs = v(xdut.xcore.xbias.en_n)
let bias_moffdrive_vgd = v(xdut.xcore.xbias.en_n) - v(xdut.xcore.xbias.drive)
let bias_moffsink_vgs = v(xdut.xcore.xbias.en_n)
let bias_moffsink_vgd = v(xdut.xcore.xbias.en_n) - v(xdut.xcore.nsink)
let bias_moffref_vgs = v(xdut.xcore.xbias.offhold)
let bias_moffref_vgd = v(xdut.xcore.xbias.offhold) - v(xdut.xcore.xbias.refcol)
let bias_moffpgate_vgs = v(en) - v(vdd)
let bias_moffpgate_vgd = v(en) - v(xdut.xcore.xbias.pgate)

wrdata held.txt pdwin
+ q1_vce q1_vbe q1_ic q1_ib q1_rbase q2_vce
+ q2_vbe q2_ic q2_ib q2_rbase qref_vce qref_vbe
+ qref_ic qref_ib qref_rbase step_mfb_vgs step_mfb_vgd step_mls_vgs
+ step_mls_vgd step_mp1_vgs step_mp1_vgd step_mn1_vgs step_mn1_vgd step_mp2_vgs
+ step_mp2_vgd step_mn2_vgs step_mn2_vgd step_mfd_vgs step_mfd_vgd step_mfp_vgs
+ step_mfp_vgd step_mfg_vgs step_mfg_vgd follow_msink1_vgs follow_msink1_vgd follow_msink2_vgs
+ follow_msink2_vgd follow_msink3_vgs follow_msink3_vgd follow_msink4_vgs follow_msink4_vgd follow_msw_vgs
+ follow_msw_vgd bias_m3_vgs bias_m3_vgd bias_m4_vgs bias_m4_vgd bias_m1_vgs
+ bias_m1_vgd bias_m2_vgs bias_m2_vgd bias_mtail_vgs bias_mtail_vgd bias_mclamp_vgs
+ bias_mclamp_vgd bias_mref_vgs bias_mref_vgd bias_mcopy_vgs bias_mcopy_vgd bias_mrefsw_vgs
+ bias_mrefsw_vgd bias_mcascode_vgs bias_mcascode_vgd bias_mpdiode_vgs bias_mpdiode_vgd bias_mpcopy_vgs
+ bias_mpcopy_vgd bias_mpstack_vgs bias_mpstack_vgd bias_mstart_vgs bias_mstart_vgd bias_mstacktop_vgs
+ bias_mstacktop_vgd bias_mstackfoot_vgs bias_mstackfoot_vgd bias_minvp_vgs bias_minvp_vgd bias_minvn_vgs
+ bias_minvn_vgd bias_moffbias_vgs bias_moffbias_vgd bias_moffdrive_vgs bias_moffdrive_vgd bias_moffsink_vgs
+ bias_moffsink_vgd bias_moffref_vgs bias_moffref_vgd bias_moffpgate_vgs bias_moffpgate_vgd

* avalanche off
altermod @xdut.xcore.xgain.xq1a:npn13g2_nx_vbic[avc1] = 0
altermod @xdut.xcore.xgain.xq1b:npn13g2_nx_vbic[avc1] = 0
altermod @xdut.xcore.xfollow.xq2a:npn13g2_nx_vbic[avc1] = 0
altermod @xdut.xcore.xfollow.xq2b:npn13g2_nx_vbic[avc1] = 0
altermod @xdut.xcore.xfollow.xq2c:npn13g2_nx_vbic[avc1] = 0
altermod @xdut.xcore.xbias.xqref:npn13g2_nx_vbic[avc1] = 0
tran 4p 80n 0 8p
let q1_ic = @q.xdut.xcore.xgain.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xgain.xq1b.qnpn13g2[ic]
let q1_ib = @q.xdut.xcore.xgain.xq1a.qnpn13g2[ib] + @q.xdut.xcore.xgain.xq1b.qnpn13g2[ib]
let q2_ic = @q.xdut.xcore.xfollow.xq2a.qnpn13g2[ic] + @q.xdut.xcore.xfollow.xq2b.qnpn13g2[ic] + @q.xdut.xcore.xfollow.xq2c.qnpn13g2[ic]
let q2_ib = @q.xdut.xcore.xfollow.xq2a.qnpn13g2[ib] + @q.xdut.xcore.xfollow.xq2b.qnpn13g2[ib] + @q.xdut.xcore.xfollow.xq2c.qnpn13g2[ib]
let qref_ic = @q.xdut.xcore.xbias.xqref.qnpn13g2[ic]
let qref_ib = @q.xdut.xcore.xbias.xqref.qnpn13g2[ib]
wrdata held_noavl.txt q1_ic q1_ib q2_ic q2_ib qref_ic qref_ib

.endc
.end
