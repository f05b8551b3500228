* element checker case
.subckt sample in out ib vdd vcc vss
.param wn=1u
XM1 out in vss vss sg13_lv_nmos w={2 * wn} l=0.13u ng=1 m=1
XM2 out in vdd vdd sg13_lv_pmos w=2u l=0.13u
+ ng=1 m=1 ; continued line
XM3 top ib out vss sg13_hv_nmos w = 1u l = 0.45u
XQ1 top ib emit vss npn13G2 Nx=1
XR1 emit vss vss rppd w=1e-6 l=4e-6
XR2 vcc top vss rsil w=1e-6 l=2e-6
XR3 vcc mid vss rhigh w=1e-6 l=4e-6
XC1 mid vss cap_cmim w=10e-6 l=10e-6
XU1 out nout vdd vss sg13g2_inv_1
Xlow code vdd vss sg13g2_tielo
Xbuf in ref vdd vss refbuf
cw1 out vss 2f
CW2 top vss 1.5f $ wire estimate
V1 out vss 1.2
.ends sample
