* ==============================================================================
* loop_two_stage.spice: two transconductance stages in a ring
* ==============================================================================
* An inverting and a non-inverting stage close a negative feedback loop of
* gain gm1 Z1 gm2 Z2, where each Z is the stage's R against its own C and the
* next stage's input C. Both nodes of the ring are high-impedance.

.subckt inverting in out vss gm=1m r=1k c=1p
Gin  out vss in vss {gm}
Rout out vss {r}
Cout out vss {c}
Cin  in  vss 0.5p
.ends inverting

.subckt noninverting in out vss gm=1m r=1k c=1p
Gin  vss out in vss {gm}
Rout out vss {r}
Cout out vss {c}
Cin  in  vss 0.5p
.ends noninverting

.subckt ring
X1 a b 0 inverting    gm=2m r=20k c=1p
X2 b a 0 noninverting gm=1m r=10k c=2p
.ends ring
