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
C {lab_pin.sym} 60 -150 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 20 -120 0 0 {name=l2 lab=refbase}
C {lab_pin.sym} 60 -90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 60 -120 0 1 {name=l4 lab=vss}
T {Nx=1 at iref: the current density
of Q1's 60 emitters} 80 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -120 0 0 {name=Rreplica w=1e-6 l=279.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -150 0 1 {name=l5 lab=drive}
C {lab_pin.sym} 260 -90 0 1 {name=l6 lab=refbase}
T {72 kohm = 60 x (RB + Rfilter),
same width, so the base drop
tracks Q1's at every beta} 280 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -120 0 0 {name=Clead w=3e-6 l=3e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 480 -150 0 1 {name=l7 lab=drive}
C {lab_pin.sym} 480 -90 0 1 {name=l8 lab=refbase}
T {14 fF: lead across the replica
for loop phase margin; larger
values leave a slow RC tail} 500 -200 0 0 0.2 0.2 {}

T {loop buffer} 0 40 0 0 0.25 0.25 {}
T {Sources Q1's base current from vdd, so iref
feeds only the reference. The loop holds the
reference collector (iref) near drive.} 0 70 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 20 360 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 60 390 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 60 360 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 360 0 0 {name=M2 w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 330 0 1 {name=l21 lab=drive}
C {lab_pin.sym} 200 360 0 0 {name=l22 lab=drive}
C {lab_pin.sym} 240 390 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 240 360 0 1 {name=l24 lab=vss}
T {M2 four times M1 so iref
sits within 30 mV of drive} 260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 130 480 0 0 {name=Rtail w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 130 450 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 130 510 0 1 {name=l26 lab=tailfoot}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 600 0 0 {name=Mtail w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 570 0 1 {name=l27 lab=tailfoot}
C {lab_pin.sym} 90 600 0 0 {name=l28 lab=en}
C {lab_pin.sym} 130 630 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 130 600 0 1 {name=l30 lab=vss}
T {7.8 kohm: 36 uA; tail grows
while iref is high at wake} 150 440 0 0 0.2 0.2 {}
T {Opens the tail when off, so M1's
leakage is not mirrored into drive} 150 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 360 0 0 {name=Mboost w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 330 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 420 360 0 0 {name=l32 lab=iref}
C {lab_pin.sym} 460 390 0 1 {name=l33 lab=drive}
C {lab_pin.sym} 460 360 0 1 {name=l34 lab=vss}
T {Wake boost. Conducts only while
iref is far above drive, off in
steady state (Vgs below 50 mV)} 480 290 0 0 0.2 0.2 {}

T {filter} 760 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 180 0 0 {name=Rfilter w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 150 0 1 {name=l35 lab=drive}
C {lab_pin.sym} 800 210 0 1 {name=l36 lab=bias}
T {200 ohm: small beside RB, so the
base node keeps its own time constant} 820 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 320 0 0 {name=Cfilter w=36e-6 l=36e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 800 290 0 1 {name=l37 lab=bias}
C {lab_pin.sym} 800 350 0 1 {name=l38 lab=vss}
T {1.95 pF: 0.4 ns with Rfilter,
bias near 18 ohm at 4.5 GHz} 820 280 0 0 0.2 0.2 {}

T {sink reference} 0 790 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 40 950 0 0 {name=Qcopy model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 60 920 0 1 {name=l39 lab=copycol}
C {lab_pin.sym} 20 950 0 0 {name=l40 lab=copybase}
C {lab_pin.sym} 60 980 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 60 950 0 1 {name=l42 lab=vss}
T {Second Nx=1 on its own replica
carries a copy of iref} 80 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 950 0 0 {name=Rcopy w=1e-6 l=279.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 920 0 1 {name=l43 lab=drive}
C {lab_pin.sym} 260 980 0 1 {name=l44 lab=copybase}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 950 0 0 {name=Mpdiode w=10u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 920 0 1 {name=l45 lab=copysupply}
C {lab_pin.sym} 420 950 0 0 {name=l46 lab=copycol}
C {lab_pin.sym} 460 980 0 1 {name=l47 lab=copycol}
C {lab_pin.sym} 460 950 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 950 0 0 {name=Mpcopy w=10u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 920 0 1 {name=l49 lab=copysupply}
C {lab_pin.sym} 600 950 0 0 {name=l50 lab=copycol}
C {lab_pin.sym} 640 980 0 1 {name=l51 lab=nsink}
C {lab_pin.sym} 640 950 0 1 {name=l52 lab=vdd}
T {1 : 1; the diode holds Qcopy's
Vce at 0.5 to 0.9 V} 660 870 0 0 0.2 0.2 {}
T {Header, opened when off} 600 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 830 0 0 {name=Mhead w=10u l=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 550 800 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 510 830 0 0 {name=l54 lab=en_n}
C {lab_pin.sym} 550 860 0 1 {name=l55 lab=copysupply}
C {lab_pin.sym} 550 830 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 950 0 0 {name=Mref w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 920 0 1 {name=l57 lab=nsink}
C {lab_pin.sym} 780 950 0 0 {name=l58 lab=nsink}
C {lab_pin.sym} 820 980 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 950 0 1 {name=l60 lab=vss}
T {Follower sink unit, 100 uA PTAT;
lna_follower copies it 45 times} 840 870 0 0 0.2 0.2 {}

T {enable and power-down} 0 1130 0 0 0.25 0.25 {}
T {With iref and drive held low and the tail and copy
mirror opened, the block draws only leakage when off.} 0 1160 0 0 0.2 0.2 {}
T {en inverter, near minimum size;
it only drives switch gates} 80 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1310 0 0 {name=Minvp w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1280 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 20 1310 0 0 {name=l62 lab=en}
C {lab_pin.sym} 60 1340 0 1 {name=l63 lab=en_n}
C {lab_pin.sym} 60 1310 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1430 0 0 {name=Minvn w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1400 0 1 {name=l65 lab=en_n}
C {lab_pin.sym} 20 1430 0 0 {name=l66 lab=en}
C {lab_pin.sym} 60 1460 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 60 1430 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1350 0 0 {name=Moffbias w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1320 0 1 {name=l69 lab=bias}
C {lab_pin.sym} 240 1350 0 0 {name=l70 lab=en_n}
C {lab_pin.sym} 280 1380 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 280 1350 0 1 {name=l72 lab=vss}
T {Q1's base below 0.3 V} 300 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1350 0 0 {name=Moffdrive w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1320 0 1 {name=l73 lab=drive}
C {lab_pin.sym} 420 1350 0 0 {name=l74 lab=en_n}
C {lab_pin.sym} 460 1380 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 460 1350 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1350 0 0 {name=Moffiref w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1320 0 1 {name=l77 lab=iref}
C {lab_pin.sym} 600 1350 0 0 {name=l78 lab=en_n}
C {lab_pin.sym} 640 1380 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 640 1350 0 1 {name=l80 lab=vss}
T {sinks iref, so the pin sits
below 40 mV when off} 660 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1350 0 0 {name=Moffcopy w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1320 0 1 {name=l81 lab=copycol}
C {lab_pin.sym} 780 1350 0 0 {name=l82 lab=en_n}
C {lab_pin.sym} 820 1380 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 820 1350 0 1 {name=l84 lab=vss}
T {Holds Qcopy at Vce = 0 when off;
its collector never sees vdd} 840 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1350 0 0 {name=Moffsink w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1320 0 1 {name=l85 lab=nsink}
C {lab_pin.sym} 960 1350 0 0 {name=l86 lab=en_n}
C {lab_pin.sym} 1000 1380 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1000 1350 0 1 {name=l88 lab=vss}
