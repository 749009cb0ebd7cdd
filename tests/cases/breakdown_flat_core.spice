* ==============================================================================
* breakdown_flat_core.spice: the core of breakdown_cells.spice, written flat
* ==============================================================================
* Written by hand in the form of a Magic extraction: parallel HBTs renumbered,
* the lone Qref keeping its name, MOS split into fingers with some channels
* reversed, one shorted dummy, wiring capacitance and a floating net.
.subckt lna_core rfin rfb rfout vdd vss en lowgain iref
X0 rfin vss cap_cmim l=17.5u w=17.5u
X1 xfollow_emitter nsink xfollow_sinkfoot vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X2 xfollow_sinkfoot nsink xfollow_emitter vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X3 xfollow_emitter nsink xfollow_sinkfoot vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X4 xfollow_sinkfoot nsink xfollow_emitter vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X5 xfollow_emitter nsink xfollow_sinkfoot vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X6 xfollow_sinkfoot nsink xfollow_emitter vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X7 vss en xfollow_sinkfoot vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X8 xfollow_sinkfoot en vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X9 xbias_mirror xbias_refcol xbias_tail vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X10 vdd xbias_pgate xbias_refcol vdd sg13_lv_pmos ad=0.8835p pd=5.03u as=1.581p ps=9.98u w=4.65u l=0.5u pre_layout=0
X11 xbias_refcol xbias_pgate vdd vdd sg13_lv_pmos ad=0.8835p pd=5.03u as=0.8835p ps=5.03u w=4.65u l=0.5u pre_layout=0
X12 nsink nsink vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X13 vss nsink nsink vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X14 vss vss vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X15 xfollow_emitter rfout cap_cmim l=60u w=60u
X16 rfb base cap_cmim l=40u w=40u
X17 vdd col vss rppd l=3.95u w=20u
X18 base bias vss rppd l=3.62u w=1u
X19 xbias_drive xbias_refbase vss rppd l=93.1u w=1u
X20 xbias_drive bias vss rppd l=0.5u w=1u
X21 col base vss vss npn13g2 nx=10
X22 col base vss vss npn13g2 nx=10
X23 vdd col xfollow_emitter vss npn13g2 nx=10
X24 vdd col xfollow_emitter vss npn13g2 nx=10
X25 vdd col xfollow_emitter vss npn13g2 nx=10
Xbias_XQref xbias_refcol xbias_refbase vss vss npn13g2 nx=1
C0 col vss 12.5f
C1 base vss 40.1f
C2 xfollow_emitter vss 31.7f
C3 xbias_refcol xbias_pgate 0.8f
Rfloat0 net_0_43_45_67 0 1e15
.ends lna_core
