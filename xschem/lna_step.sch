v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lna_step.sch: switched feedback and load for the gain step
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}

T {ports} -300 -260 0 0 0.25 0.25 {}
C {iopin.sym} -280 -220 0 0 {name=p1 lab=base}
C {iopin.sym} -280 -190 0 0 {name=p2 lab=col}
C {ipin.sym} -280 -160 0 0 {name=p3 lab=lowgain}
C {ipin.sym} -280 -130 0 0 {name=p6 lab=nsink}
C {iopin.sym} -280 -100 0 0 {name=p4 lab=vdd}
C {iopin.sym} -280 -70 0 0 {name=p5 lab=vss}

T {feedback branch} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSB w=18.2e-6 l=18.2e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=base}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=fbbase}
T {0.5 pF, the base-side limit
for the wake time constant} 20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 0 0 0 {name=RFB w=4e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=fbsw}
C {lab_pin.sym} 220 30 0 0 {name=l4 lab=fbcol}
T {200 ohm: with the 40 ohm switch and
the 0.39 pF of the two blocks it sets
the step near 10 dB at the higher RL} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MFB w=20e-6 l=0.13e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=fbsw}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=fbgate}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=fbbase}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
T {about 25 ohm on. Placed next to the
base block, where the RF swing is
smallest, so a large tone cannot push
the channel far from 0 V} 500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CSC w=33.5e-6 l=33.5e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 lab=col}
C {lab_pin.sym} 700 30 0 0 {name=l10 lab=fbcol}
T {1.7 pF, 3.4 times CSB: the base rise
and collector fall at enable then
cancel on the switch channel} 720 40 0 0 0.2 0.2 {}

T {channel bleeds} 0 180 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RBB w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l11 lab=fbbase}
C {lab_pin.sym} 0 330 0 0 {name=l12 lab=vss}
T {20 kohm x 0.5 pF = 10 ns} 20 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 300 0 0 {name=RBC w=0.5e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 270 0 0 {name=l13 lab=fbcol}
C {lab_pin.sym} 220 330 0 0 {name=l14 lab=vss}
T {5 kohm x 1.7 pF = 8.5 ns} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 300 0 0 {name=RBL w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 270 0 0 {name=l15 lab=loadsw}
C {lab_pin.sym} 440 330 0 0 {name=l16 lab=vss}
T {20 kohm x 2.4 pF = 48 ns. The load
switch source is vss, so this node only
has to sit at 0 V before the switch closes} 460 340 0 0 0.2 0.2 {}

T {load branch} 0 480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RLS w=20e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l17 lab=col}
C {lab_pin.sym} 0 630 0 0 {name=l18 lab=loadmid}
T {24 ohm: with the 12 ohm switch and
the 2.4 pF block it lowers the loop
gain for the 10 dB step with RFB} 20 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 600 0 0 {name=CLS w=40e-6 l=40e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l19 lab=loadmid}
C {lab_pin.sym} 220 630 0 0 {name=l20 lab=loadsw}
T {2.4 pF, 15 ohm at 4.5 GHz} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 600 0 0 {name=MLS w=72e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 1 {name=l21 lab=loadsw}
C {lab_pin.sym} 420 600 0 0 {name=l22 lab=switch}
C {lab_pin.sym} 460 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 460 600 0 1 {name=l24 lab=vss}
T {about 12 ohm on. Wider switches cost
high-gain S21 through their off
capacitance at the collector} 480 640 0 0 0.2 0.2 {}

T {lowgain decode} 0 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP1 w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l26 lab=lowgain}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=lowgainb}
C {lab_pin.sym} 20 900 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=MN1 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l29 lab=lowgainb}
C {lab_pin.sym} -20 1020 0 0 {name=l30 lab=lowgain}
C {lab_pin.sym} 20 1050 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 1020 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 900 0 0 {name=MP2 w=1e-6 l=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 870 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 200 900 0 0 {name=l34 lab=lowgainb}
C {lab_pin.sym} 240 930 0 1 {name=l35 lab=switch}
C {lab_pin.sym} 240 900 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1020 0 0 {name=MN2 w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 990 0 1 {name=l37 lab=switch}
C {lab_pin.sym} 200 1020 0 0 {name=l38 lab=lowgainb}
C {lab_pin.sym} 240 1050 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 240 1020 0 1 {name=l40 lab=vss}
T {two inverters from vdd: lowgain high
closes both switches. MP2 is narrow and
long, so the switches close slowly and a
large tone does not overstress MFB at turn-on} 280 960 0 0 0.2 0.2 {}

T {MFB gate driver} 460 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 900 0 0 {name=MFD w=8e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 870 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 460 900 0 0 {name=l42 lab=switch}
C {lab_pin.sym} 500 930 0 1 {name=l43 lab=fbgate}
C {lab_pin.sym} 500 900 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1020 0 0 {name=MFP w=4e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 990 0 1 {name=l45 lab=fbgate}
C {lab_pin.sym} 460 1020 0 0 {name=l46 lab=lowgainb}
C {lab_pin.sym} 500 1050 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 500 1020 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1160 0 0 {name=MCLB w=8e-6 l=1.5e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1130 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 200 1160 0 0 {name=l58 lab=lowgainb}
C {lab_pin.sym} 240 1190 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 240 1160 0 1 {name=l60 lab=vss}
T {MOS capacitor, about 0.1 pF on lowgainb. The
lowgain edge couples through MP1 and MN1 into
lowgainb before the inverter answers, and on the
extracted core it reached 1.676 V at slow_cold} 100 1210 0 0 0.2 0.2 {}
T {source follower: MFB's gate stops a
threshold below vdd, so its channel can
swing below ground with a large tone and
stay within the 1.65 V gate rating} 520 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 960 0 0 {name=CSW w=20e-6 l=20e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 740 930 0 0 {name=l49 lab=switch}
C {lab_pin.sym} 740 990 0 0 {name=l50 lab=vss}
T {0.6 pF holds the switch gates against
the collector swing coupled through
their gate-drain capacitance, and against
the lowgainb edge coupled through MN2 and
MP2 (0.3 pF let switch dip 80 mV below vss)} 760 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1160 0 0 {name=MFG w=1e-6 l=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1130 0 1 {name=l51 lab=fbgate}
C {lab_pin.sym} 460 1160 0 0 {name=l55 lab=nsink}
C {lab_pin.sym} 500 1190 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 500 1160 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 740 1160 0 0 {name=CFG w=14e-6 l=14e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 740 1130 0 0 {name=l53 lab=fbgate}
C {lab_pin.sym} 740 1190 0 0 {name=l54 lab=vss}
T {fbgate is held in both modes. In low gain
MFG, a 5 uA copy of the sink reference, loads
MFD, and it is off with the bias in power-down,
so lowgain held high draws no current. CFG, seven
times MFB's gate capacitance, keeps the
tone pumped through that gate off the node.
MFP is 4 um so the node stays near vss in
high gain} 500 1200 0 0 0.2 0.2 {}
