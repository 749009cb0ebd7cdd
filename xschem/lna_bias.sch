v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lna_bias.sch: HBT reference, loop buffer and power-down
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
T {ports} -300 -260 0 0 0.25 0.25 {}
C {ipin.sym} -280 -220 0 0 {name=p1 lab=iref}
C {ipin.sym} -280 -190 0 0 {name=p2 lab=en}
C {opin.sym} -280 -160 0 0 {name=p3 lab=bias}
C {opin.sym} -280 -130 0 0 {name=p4 lab=nsink}
C {iopin.sym} -280 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -280 -70 0 0 {name=p6 lab=vss}
T {reference and base-feed replica} 0 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 40 -120 0 0 {name=Qref model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 60 -150 0 1 {name=l1 lab=refcol}
C {lab_pin.sym} 20 -120 0 0 {name=l2 lab=refbase}
C {lab_pin.sym} 60 -90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 60 -120 0 1 {name=l4 lab=vss}
T {Nx=1 at 300 uA, the current density
of Q1's 20 emitters. Its Vce is refcol,
0.9 V settled but up to 1.54 V for a few
ns at wake. The 24 kohm base path is kept
because the breakdown bench judges its
avalanche loop, qref_avalanche_max} 80 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -120 0 0 {name=Rreplica w=1e-6 l=93.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -150 0 1 {name=l5 lab=drive}
C {lab_pin.sym} 260 -90 0 1 {name=l6 lab=refbase}
T {24 kohm = 20 x (RB + Rfilter) in the
same width, so the base drop tracks
Q1's at every beta} 280 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -120 0 0 {name=Clead w=6.1e-6 l=6.1e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 480 -150 0 1 {name=l7 lab=drive}
C {lab_pin.sym} 480 -90 0 1 {name=l8 lab=refbase}
T {About 21 fF of lead across the replica
for loop phase margin, the same zero
as 14 fF across 36 kohm} 500 -200 0 0 0.2 0.2 {}
T {loop buffer} 0 40 0 0 0.25 0.25 {}
T {Sources Q1's base current from vdd and holds
the reference collector (refcol) near drive.} 0 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 220 0 0 {name=M3 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 190 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l10 lab=mirror}
C {lab_pin.sym} 60 250 0 1 {name=l11 lab=mirror}
C {lab_pin.sym} 60 220 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 220 0 0 {name=M4 w=8u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 190 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 200 220 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 240 250 0 1 {name=l15 lab=drive}
C {lab_pin.sym} 240 220 0 1 {name=l16 lab=vdd}
T {1 : 4 mirror, slews drive
at up to 4x the tail} 260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 360 0 0 {name=M1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 330 0 1 {name=l17 lab=mirror}
C {lab_pin.sym} 20 360 0 0 {name=l18 lab=refcol}
C {lab_pin.sym} 60 390 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 60 360 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 360 0 0 {name=M2 w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 330 0 1 {name=l21 lab=drive}
C {lab_pin.sym} 200 360 0 0 {name=l22 lab=drive}
C {lab_pin.sym} 240 390 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 240 360 0 1 {name=l24 lab=vss}
T {M2 four times M1 so refcol
sits within 30 mV of drive} 260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 130 480 0 0 {name=Rtail w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 130 450 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 130 510 0 1 {name=l26 lab=tailfoot}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 600 0 0 {name=Mtail w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 570 0 1 {name=l27 lab=tailfoot}
C {lab_pin.sym} 90 600 0 0 {name=l28 lab=en}
C {lab_pin.sym} 130 630 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 130 600 0 1 {name=l30 lab=vss}
T {7.8 kohm: about 42 uA, and the
tail grows while refcol is high} 150 440 0 0 0.2 0.2 {}
T {Opens the tail when off, so M1's
leakage is not mirrored into drive} 150 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 360 0 0 {name=Mclamp w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 330 0 1 {name=l31 lab=refcol}
C {lab_pin.sym} 600 360 0 0 {name=l32 lab=refcol}
C {lab_pin.sym} 640 390 0 1 {name=l33 lab=drive}
C {lab_pin.sym} 640 360 0 1 {name=l34 lab=vss}
T {Wake clamp. Mclamp holds refcol within
one Vgs of drive and passes Mpcopy's
current into drive. Off in steady state.
No boost device from refcol to the mirror
node: with one, Newton from all-zero nodes
failed at some corners and mismatch draws.} 480 230 0 0 0.2 0.2 {}
T {filter} 760 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 180 0 0 {name=Rfilter w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 150 0 1 {name=l35 lab=drive}
C {lab_pin.sym} 800 210 0 1 {name=l36 lab=bias}
T {199 ohm: small beside RB, so the
base node keeps its own time constant} 820 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 320 0 0 {name=Cfilter w=36e-6 l=36e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 800 290 0 1 {name=l37 lab=bias}
C {lab_pin.sym} 800 350 0 1 {name=l38 lab=vss}
T {1.95 pF: 0.4 ns with Rfilter,
bias near 18 ohm at 4.5 GHz} 820 280 0 0 0.2 0.2 {}
T {NMOS reference and copy mirror} 0 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 40 950 0 0 {name=Rlink w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 920 0 1 {name=l39 lab=iref}
C {lab_pin.sym} 40 980 0 1 {name=l40 lab=nsink}
T {100 ohm link joins the iref pin to nsink.
Mref's gate sits past it, so its drop
only raises the pin voltage} 80 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 950 0 0 {name=Mref w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 920 0 1 {name=l41 lab=nsink}
C {lab_pin.sym} 340 950 0 0 {name=l42 lab=nsink}
C {lab_pin.sym} 380 980 0 1 {name=l43 lab=reffoot}
C {lab_pin.sym} 380 950 0 1 {name=l44 lab=vss}
T {Follower sink unit, 100 uA PTAT,
copied 60 times by lna_follower} 400 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1010 0 0 {name=Mcopy w=20u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 980 0 1 {name=l45 lab=copydrain}
C {lab_pin.sym} 600 1010 0 0 {name=l46 lab=nsink}
C {lab_pin.sym} 640 1040 0 1 {name=l47 lab=reffoot}
C {lab_pin.sym} 640 1010 0 1 {name=l48 lab=vss}
T {Two units of Mref: 2 x iref} 660 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1120 0 0 {name=Mrefsw w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1090 0 1 {name=l107 lab=reffoot}
C {lab_pin.sym} 460 1120 0 0 {name=l108 lab=en}
C {lab_pin.sym} 500 1150 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 500 1120 0 1 {name=l110 lab=vss}
T {Foot switch at the follower foot switch's
current density, so Mref and Mcopy see the
same 5 mV source drop as the sink} 520 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 890 0 0 {name=Mcascode w=20u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 860 0 1 {name=l49 lab=pgate}
C {lab_pin.sym} 600 890 0 0 {name=l50 lab=cbias}
C {lab_pin.sym} 640 920 0 1 {name=l51 lab=copydrain}
C {lab_pin.sym} 640 890 0 1 {name=l52 lab=vss}
T {Holds Mcopy's drain near nsink.
At l=0.5u an open drain at pgate
would copy up to 27% high} 660 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 950 0 0 {name=Mpdiode w=40u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 920 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 860 950 0 0 {name=l54 lab=pgate}
C {lab_pin.sym} 900 980 0 1 {name=l55 lab=pgate}
C {lab_pin.sym} 900 950 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 950 0 0 {name=Mpcopy w=56.6u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 920 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1040 950 0 0 {name=l58 lab=pgate}
C {lab_pin.sym} 1080 980 0 1 {name=l59 lab=refcol}
C {lab_pin.sym} 1080 950 0 1 {name=l60 lab=vdd}
T {Sources 300 uA into Qref's collector.
Mpcopy is 6% under 1.5 x Mpdiode to offset
Q1's higher Vce (Early effect). Kept at
l=0.5u: at l=1u and 2u its output conductance
fell below Qref's electrothermal one, and the
servo loop turned positive below 1 MHz} 1100 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 1100 0 0 {name=Cpgate w=14.1e-6 l=14.1e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1240 1070 0 1 {name=l113 lab=pgate}
C {lab_pin.sym} 1240 1130 0 1 {name=l114 lab=vdd}
T {0.3 pF holds pgate to vdd for the 5 ns
after enable when nothing drives it. Without
it, cbias and copydrain lift pgate above vdd
through Mcascode while Moffref still holds
refcol low, 1.637 V across Mpcopy's gate and
drain at slow_cold (extracted)} 1260 1060 0 0 0.2 0.2 {}
T {cascode bias} 0 1130 0 0 0.25 0.25 {}
T {Mref's Vgs plus a cascode Vgs, made by two 5 um
fingers at Mref's density from a 50 uA PTAT copy of
pgate. Narrower devices put Mcopy's drain 130 mV
above nsink, and the copy 5% high} 0 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1300 0 0 {name=Mpstack w=10u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1270 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l62 lab=pgate}
C {lab_pin.sym} 60 1330 0 1 {name=l63 lab=cbias}
C {lab_pin.sym} 60 1300 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1300 0 0 {name=Mstart w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1270 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 200 1300 0 0 {name=l66 lab=en_n}
C {lab_pin.sym} 240 1330 0 1 {name=l67 lab=cbias}
C {lab_pin.sym} 240 1300 0 1 {name=l68 lab=vdd}
T {Small start-up current. pgate sits at vdd
at wake, so Mpstack alone would
never turn the cascode on} 260 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=Mstacktop w=5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l69 lab=cbias}
C {lab_pin.sym} 380 1300 0 0 {name=l70 lab=cbias}
C {lab_pin.sym} 420 1330 0 1 {name=l71 lab=stackmid}
C {lab_pin.sym} 420 1300 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1440 0 0 {name=Mstackfoot w=5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1410 0 1 {name=l73 lab=stackmid}
C {lab_pin.sym} 380 1440 0 0 {name=l74 lab=stackmid}
C {lab_pin.sym} 420 1470 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 420 1440 0 1 {name=l76 lab=vss}
T {enable and power-down} 0 1530 0 0 0.25 0.25 {}
T {With nsink, refcol and drive held low, pgate held at
vdd and the tail opened, the block draws only leakage
when off.} 0 1560 0 0 0.2 0.2 {}
T {en inverter, near minimum size.
It only drives switch gates} 80 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1710 0 0 {name=Minvp w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1680 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 20 1710 0 0 {name=l78 lab=en}
C {lab_pin.sym} 60 1740 0 1 {name=l79 lab=en_n}
C {lab_pin.sym} 60 1710 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1830 0 0 {name=Minvn w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1800 0 1 {name=l81 lab=en_n}
C {lab_pin.sym} 20 1830 0 0 {name=l82 lab=en}
C {lab_pin.sym} 60 1860 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 60 1830 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1750 0 0 {name=Moffbias w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1720 0 1 {name=l85 lab=bias}
C {lab_pin.sym} 240 1750 0 0 {name=l86 lab=en_n}
C {lab_pin.sym} 280 1780 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 280 1750 0 1 {name=l88 lab=vss}
T {Q1's base below 0.3 V} 300 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1750 0 0 {name=Moffdrive w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1720 0 1 {name=l89 lab=drive}
C {lab_pin.sym} 420 1750 0 0 {name=l90 lab=en_n}
C {lab_pin.sym} 460 1780 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 460 1750 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1750 0 0 {name=Moffsink w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1720 0 1 {name=l93 lab=nsink}
C {lab_pin.sym} 600 1750 0 0 {name=l94 lab=en_n}
C {lab_pin.sym} 640 1780 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 640 1750 0 1 {name=l96 lab=vss}
T {Sinks iref, so the pin sits
near 40 mV when off} 660 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1750 0 0 {name=Moffref w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1720 0 1 {name=l97 lab=refcol}
C {lab_pin.sym} 780 1750 0 0 {name=l98 lab=offhold}
C {lab_pin.sym} 820 1780 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 820 1750 0 1 {name=l100 lab=vss}
C {sg13g2_pr/rppd.sym} 640 1850 0 0 {name=Rdelay w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1820 0 0 {name=l105 lab=en_n}
C {lab_pin.sym} 640 1880 0 0 {name=l106 lab=offhold}
C {sg13g2_pr/cap_cmim.sym} 800 1880 0 0 {name=Cdelay w=11.5e-6 l=11.5e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 800 1850 0 0 {name=l111 lab=offhold}
C {lab_pin.sym} 800 1910 0 0 {name=l112 lab=vss}
T {50 kohm and 0.2 pF hold Moffref on for about
12 ns after enable. pgate falls 0.8 V in that
time, and Mpcopy's gate-drain capacitance would
otherwise kick the floating refcol 0.47 V below
vss, 1.93 V across M1's gate and drain} 660 1930 0 0 0.2 0.2 {}
T {Holds Qref at Vce = 0 when off} 840 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1750 0 0 {name=Moffpgate w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1720 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 960 1750 0 0 {name=l102 lab=en}
C {lab_pin.sym} 1000 1780 0 1 {name=l103 lab=pgate}
C {lab_pin.sym} 1000 1750 0 1 {name=l104 lab=vdd}
T {Pulls pgate to vdd, which turns
Mpdiode and Mpcopy off at once} 1020 1670 0 0 0.2 0.2 {}
