* ==============================================================================
* breakdown_cells.spice: cut-down core as the schematic netlists write it
* ==============================================================================

.subckt lna_core rfin rfb rfout vdd vss en lowgain iref
XC1     rfin  vss   cap_cmim w=17.5e-6 l=17.5e-6 m=1
Xgain   rfb   base  col   bias  vdd  vss  lna_gain
Xfollow col   rfout nsink en vdd   vss     lna_follower
Xbias   iref  en    bias  nsink vdd  vss  lna_bias
.ends lna_core

.subckt lna_gain rfb base col bias vdd vss
XQ1a col base vss vss npn13G2 Nx=10
XQ1b col base vss vss npn13G2 Nx=10
XRL vdd col vss rppd w=20e-6 l=3.95e-6 m=1 b=0
XCb base rfb cap_cmim w=40e-6 l=40e-6 m=1
XRB bias base vss rppd w=1e-6 l=3.62e-6 m=1 b=0
.ends

.subckt lna_follower col rfout nsink en vdd vss
XQ2a vdd col emitter vss npn13G2 Nx=10
XQ2b vdd col emitter vss npn13G2 Nx=10
XQ2c vdd col emitter vss npn13G2 Nx=10
XMsink1 emitter nsink sinkfoot vss sg13_lv_nmos w=15u l=0.5u ng=3 m=1
XMsink2 emitter nsink sinkfoot vss sg13_lv_nmos w=15u l=0.5u ng=3 m=1
XMsw sinkfoot en vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XCout emitter rfout cap_cmim w=60e-6 l=60e-6 m=1
.ends

.subckt lna_bias iref en bias nsink vdd vss
XQref refcol refbase vss vss npn13G2 Nx=1
XRreplica drive refbase vss rppd w=1e-6 l=93.1e-6 m=1 b=0
XM1 mirror refcol tail vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMpcopy refcol pgate vdd vdd sg13_lv_pmos w=9.3u l=0.5u ng=2 m=1
XRfilter drive bias vss rppd w=1e-6 l=0.5e-6 m=1 b=0
XMref nsink nsink vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1
.ends
