v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
lna_follower.sch: emitter follower into the mixer load
========================================================} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -360 -340 0 0 {name=p1 lab=col}
C {opin.sym} -360 -310 0 0 {name=p2 lab=rfout}
C {ipin.sym} -360 -280 0 0 {name=p3 lab=nsink}
C {ipin.sym} -360 -190 0 0 {name=p6 lab=en}
C {iopin.sym} -360 -250 0 0 {name=p4 lab=vdd}
C {iopin.sym} -360 -220 0 0 {name=p5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=col}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=emitter}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 180 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=col}
C {lab_pin.sym} 180 30 0 1 {name=l7 lab=emitter}
C {lab_pin.sym} 180 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 340 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=col}
C {lab_pin.sym} 340 30 0 1 {name=l11 lab=emitter}
C {lab_pin.sym} 340 0 0 1 {name=l12 lab=vss}
T {Q2 is three npn13G2 Nx=10 (30 emitters, 0.2 mA each).
re and 1/gm give about 8 ohm of drive, which holds the
gain into the load near -2 dB. Input capacitance is about 75 fF.
No base stopper is fitted. Re(Y) at col stays above -10 mS
up to 50 GHz, well short of the 22 mS of RL.} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=Msink1 w=150u l=0.5u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l13 lab=emitter}
C {lab_pin.sym} -20 240 0 0 {name=l14 lab=nsink}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=sinkfoot}
C {lab_pin.sym} 20 240 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 240 0 0 {name=Msink2 w=150u l=0.5u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 210 0 1 {name=l17 lab=emitter}
C {lab_pin.sym} 140 240 0 0 {name=l18 lab=nsink}
C {lab_pin.sym} 180 270 0 1 {name=l19 lab=sinkfoot}
C {lab_pin.sym} 180 240 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=Msink3 w=150u l=0.5u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l21 lab=emitter}
C {lab_pin.sym} 300 240 0 0 {name=l22 lab=nsink}
C {lab_pin.sym} 340 270 0 1 {name=l23 lab=sinkfoot}
C {lab_pin.sym} 340 240 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=Msink4 w=150u l=0.5u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l33 lab=emitter}
C {lab_pin.sym} 460 240 0 0 {name=l34 lab=nsink}
C {lab_pin.sym} 500 270 0 1 {name=l35 lab=sinkfoot}
C {lab_pin.sym} 500 240 0 1 {name=l36 lab=vss}
T {Sink is 120 fingers of 5u x 0.5u in four devices, exactly
60 copies of the ng=2 reference on nsink (6 mA at 27 C).
The fourth device lowers the follower's drive resistance,
worth 0.2 dB of S21 at 5.8 GHz. Its Vds stays above 0.28 V
at 1.425 V and -40 C.} 0 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 420 0 0 {name=Msw w=240u l=0.13u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 390 0 1 {name=l37 lab=sinkfoot}
C {lab_pin.sym} 220 420 0 0 {name=l38 lab=en}
C {lab_pin.sym} 260 450 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 260 420 0 1 {name=l40 lab=vss}
T {Foot switch, 5 mV at 7.4 mA. In power-down the
sink sources float up on their own leakage, which
puts the sink below zero Vgs. The stack cuts the
sink leakage from 24 uA to 0.5 uA at 85 C, ff} 300 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=Cout w=60e-6 l=60e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l25 lab=emitter}
C {lab_pin.sym} 600 130 0 0 {name=l26 lab=rfout}
T {Cout 5.4 pF, 6.6 ohm at 4.5 GHz.
A larger plate buys little gain for its MIM area.} 640 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=Rout w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l27 lab=rfout}
C {lab_pin.sym} 600 330 0 0 {name=l28 lab=vss}
T {Rout about 1 kohm gives rfout a DC path,
so mu stays above 1 at 0.1 GHz.} 640 280 0 0 0.2 0.2 {}
