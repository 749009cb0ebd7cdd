v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lna_gain.sch: common-emitter gain stage with shunt feedback
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}

T {ports} -300 -260 0 0 0.25 0.25 {}
C {iopin.sym} -280 -220 0 0 {name=p1 lab=rfb}
C {iopin.sym} -280 -190 0 0 {name=p2 lab=base}
C {iopin.sym} -280 -160 0 0 {name=p3 lab=col}
C {iopin.sym} -280 -130 0 0 {name=p4 lab=bias}
C {iopin.sym} -280 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -280 -70 0 0 {name=p6 lab=vss}

T {Q1, two cells of Nx=10} 0 -120 0 0 0.25 0.25 {}
T {20 emitters at 0.3 mA each, rb near 6 ohm. A third cell
adds 18 fF of Cmu across the feedback and costs 0.5 dB
of S21 at 5.8 GHz} 0 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=col}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=base}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 180 -30 0 1 {name=l5 lab=col}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=base}
C {lab_pin.sym} 180 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l8 lab=vss}

T {load and feedback} 0 180 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RL w=20e-6 l=4.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 0 330 0 0 {name=l26 lab=col}
T {57 ohm: 0.27 V drop at 4.7 mA cold leaves
the collector a follower Vbe plus 0.27 V
of sink headroom above vss. Loop gain near 10.
20 um wide for 7.2 mA hot} 20 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 300 0 0 {name=CF w=11e-6 l=11e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l27 lab=col}
C {lab_pin.sym} 220 330 0 0 {name=l28 lab=fbmid}
T {0.18 pF: 190 ohm at 4.5 GHz. Larger
values add Miller charge at the base
and buy almost no gain} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 300 0 0 {name=RF w=2e-6 l=12.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 270 0 0 {name=l29 lab=fbmid}
C {lab_pin.sym} 440 330 0 0 {name=l30 lab=base}
T {1.6 kohm: flattens the transimpedance
to 5.8 GHz. On the extracted core it buys
0.5 dB at the band top over 1.2 kohm, for
3 dB of S11 margin} 460 340 0 0 0.2 0.2 {}

T {input and base feed} 0 480 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Cb w=40e-6 l=40e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l31 lab=base}
C {lab_pin.sym} 0 630 0 0 {name=l32 lab=rfb}
T {2.4 pF: series part of the ladder. Top
plate on base, so the bottom plate's 17 fF
sits on rfb, where L2 absorbs it.
Larger values add to the base time
constant for about 0.1 dB of S21} 20 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 600 0 0 {name=RB w=1e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 570 0 0 {name=l33 lab=bias}
C {lab_pin.sym} 220 630 0 0 {name=l34 lab=base}
T {1 kohm, 1 um wide: the bias
block replicates it 20 times} 240 640 0 0 0.2 0.2 {}

