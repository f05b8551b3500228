.subckt ilro tsw tcc band0 band1 band2 band3 band4 dly inj_en ib_inj ringp ringn tapp tapn vdd vcc vss
* tsw and tcc are the npn base lines of vtoi (unit: npn13G2 Nx=1 over a 2 kohm
* rppd). Each stage copies ten units of each, so its tail is fixed at 1 mA at tt
* and vctrl only moves the share between the switching and cross-coupled pairs.

* stage 1, inverting
xrl1p vcc op1 vss rsil w=1e-6 l=42.5e-6 $ 300 ohm, 290 mV at 1 mA
xrl1n vcc on1 vss rsil w=1e-6 l=42.5e-6
xq1a on1 ringn es1 vss npn13G2 Nx=1 $ ikf 2.25 mA above the 1 mA tail
xq1b op1 ringp es1 vss npn13G2 Nx=1
xq1c on1 op1 ec1 vss npn13G2 Nx=1 $ cross-coupled pair, same loads
xq1d op1 on1 ec1 vss npn13G2 Nx=1
xq1g es1 kb ts1 vss npn13G2 Nx=1 $ cascode, holds the tail vce near 0.7 V
xq1h ec1 kb tc1 vss npn13G2 Nx=1
xq1e ts1 tsw et1 vss npn13G2 Nx=1 m=10 $ ten tsw units
xr1e et1 vss vss rppd w=1e-6 l=7.5e-6 m=10
xq1f tc1 tcc ef1 vss npn13G2 Nx=1 m=10 $ ten tcc units
xr1f ef1 vss vss rppd w=1e-6 l=7.5e-6 m=10
cw1p op1 vss 12f $ 92 um of metal3 at 0.12 fF/um and its vias (doc/notes/ring-wire-loads.md)
cw1n on1 vss 12f

* stage 2
xrl2p vcc tapp vss rsil w=1e-6 l=42.5e-6
xrl2n vcc tapn vss rsil w=1e-6 l=42.5e-6
xq2a tapn op1 es2 vss npn13G2 Nx=1
xq2b tapp on1 es2 vss npn13G2 Nx=1
xq2c tapn tapp ec2 vss npn13G2 Nx=1
xq2d tapp tapn ec2 vss npn13G2 Nx=1
xq2g es2 kb ts2 vss npn13G2 Nx=1
xq2h ec2 kb tc2 vss npn13G2 Nx=1
xq2e ts2 tsw et2 vss npn13G2 Nx=1 m=10
xr2e et2 vss vss rppd w=1e-6 l=7.5e-6 m=10
xq2f tc2 tcc ef2 vss npn13G2 Nx=1 m=10
xr2f ef2 vss vss rppd w=1e-6 l=7.5e-6 m=10
cw2p tapp vss 18f $ 142 um of metal3 at 0.12 fF/um and its vias (doc/notes/ring-wire-loads.md)
cw2n tapn vss 18f

* stage 3
xrl3p vcc op3 vss rsil w=1e-6 l=42.5e-6
xrl3n vcc on3 vss rsil w=1e-6 l=42.5e-6
xq3a on3 tapp es3 vss npn13G2 Nx=1
xq3b op3 tapn es3 vss npn13G2 Nx=1
xq3c on3 op3 ec3 vss npn13G2 Nx=1
xq3d op3 on3 ec3 vss npn13G2 Nx=1
xq3g es3 kb ts3 vss npn13G2 Nx=1
xq3h ec3 kb tc3 vss npn13G2 Nx=1
xq3e ts3 tsw et3 vss npn13G2 Nx=1 m=10
xr3e et3 vss vss rppd w=1e-6 l=7.5e-6 m=10
xq3f tc3 tcc ef3 vss npn13G2 Nx=1 m=10
xr3f ef3 vss vss rppd w=1e-6 l=7.5e-6 m=10
cw3p op3 vss 11f $ 83 um of metal3 at 0.12 fF/um and its vias (doc/notes/ring-wire-loads.md)
cw3n on3 vss 11f

* stage 4
xrl4p vcc ringp vss rsil w=1e-6 l=42.5e-6
xrl4n vcc ringn vss rsil w=1e-6 l=42.5e-6
xq4a ringn op3 es4 vss npn13G2 Nx=1
xq4b ringp on3 es4 vss npn13G2 Nx=1
xq4c ringn ringp ec4 vss npn13G2 Nx=1
xq4d ringp ringn ec4 vss npn13G2 Nx=1
xq4g es4 kb ts4 vss npn13G2 Nx=1
xq4h ec4 kb tc4 vss npn13G2 Nx=1
xq4e ts4 tsw et4 vss npn13G2 Nx=1 m=10
xr4e et4 vss vss rppd w=1e-6 l=7.5e-6 m=10
xq4f tc4 tcc ef4 vss npn13G2 Nx=1 m=10
xr4f ef4 vss vss rppd w=1e-6 l=7.5e-6 m=10
cw4p ringp vss 18f $ 142 um of metal3 at 0.12 fF/um and its vias (doc/notes/ring-wire-loads.md)
cw4n ringn vss 18f

* band decoder: segment select from band4..band3, fine enables for each segment
xu1 b4n band4 vdd vss sg13g2_inv_1
xu2 b3n band3 vdd vss sg13g2_inv_1
xu3 s3n band4 band3 vdd vss sg13g2_nand2_1
xu4 s2n band4 b3n vdd vss sg13g2_nand2_1
xu5 s1n b4n band3 vdd vss sg13g2_nand2_1
xu6 s0n b4n b3n vdd vss sg13g2_nand2_1
xu7 g3 band4 band3 vdd vss sg13g2_nor2_1
xu8 g30 s0n band0 vdd vss sg13g2_nor2_1
xu9 g31 s0n band1 vdd vss sg13g2_nor2_1
xu10 g32 s0n band2 vdd vss sg13g2_nor2_1
xu11 g20 s1n band0 vdd vss sg13g2_nor2_1
xu12 g21 s1n band1 vdd vss sg13g2_nor2_1
xu13 g22 s1n band2 vdd vss sg13g2_nor2_1
xu14 g10 s2n band0 vdd vss sg13g2_nor2_1
xu15 g11 s2n band1 vdd vss sg13g2_nor2_1
xu16 g12 s2n band2 vdd vss sg13g2_nor2_1
xu17 g00 s3n band0 vdd vss sg13g2_nor2_1
xu18 g01 s3n band1 vdd vss sg13g2_nor2_1
xu19 g02 s3n band2 vdd vss sg13g2_nor2_1

* band units, sized for a load of about 63 fF a node at code 31. Coarse units
* c1..c3 are thermometer-coded by band4..band3 and multiply it by 1.052^8 each,
* and every segment of eight codes has its own binary fine units scaled to its
* load, so the bands stay 4% to 6.5% apart from code 0 to 31. One differential switch serves a
* unit, 1 um of width per 16 fF and at least 0.38 um, because an open unit adds
* its switch junctions to the node. The bleeds (rhigh, about 30 kohm) hold both
* plates of an open switch at vss while vcc ramps. rhigh needs a quarter of the
* area of an rppd bleed, and with the narrower switches that gave the slow top
* band about 1 GHz back under the wire loads (doc/notes/ring-wire-loads.md).
* stage 1 units
xc1c1p op1 x1c1p cap_cmim w=4.58e-6 l=4.58e-6 $ 31.5 fF
xc1c1n on1 x1c1n cap_cmim w=4.58e-6 l=4.58e-6
xm1c1 x1c1p s3n x1c1n vss sg13_lv_nmos w=1.97u l=0.13u ng=1 m=1 $ 31.5 fF at 1 um per 16 fF
xr1c1p x1c1p vss vss rhigh w=0.5e-6 l=10e-6 $ about 30 kohm in 5 um2
xr1c1n x1c1n vss vss rhigh w=0.5e-6 l=10e-6
xc1c2p op1 x1c2p cap_cmim w=5.61e-6 l=5.61e-6 $ 47.3 fF
xc1c2n on1 x1c2n cap_cmim w=5.61e-6 l=5.61e-6
xm1c2 x1c2p b4n x1c2n vss sg13_lv_nmos w=2.96u l=0.13u ng=1 m=1
xr1c2p x1c2p vss vss rhigh w=0.5e-6 l=10e-6
xr1c2n x1c2n vss vss rhigh w=0.5e-6 l=10e-6
xc1c3p op1 x1c3p cap_cmim w=6.88e-6 l=6.88e-6 $ 70.9 fF
xc1c3n on1 x1c3n cap_cmim w=6.88e-6 l=6.88e-6
xm1c3 x1c3p g3 x1c3n vss sg13_lv_nmos w=4.43u l=0.13u ng=1 m=1
xr1c3p x1c3p vss vss rhigh w=0.5e-6 l=10e-6
xr1c3n x1c3n vss vss rhigh w=0.5e-6 l=10e-6
xc1f00p op1 x1f00p cap_cmim w=1.62e-6 l=1.62e-6 $ 3.9 fF
xc1f00n on1 x1f00n cap_cmim w=1.62e-6 l=1.62e-6
xm1f00 x1f00p g00 x1f00n vss sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
xr1f00p x1f00p vss vss rhigh w=0.5e-6 l=10e-6
xr1f00n x1f00n vss vss rhigh w=0.5e-6 l=10e-6
xc1f01p op1 x1f01p cap_cmim w=2.29e-6 l=2.29e-6 $ 7.9 fF
xc1f01n on1 x1f01n cap_cmim w=2.29e-6 l=2.29e-6
xm1f01 x1f01p g01 x1f01n vss sg13_lv_nmos w=0.49u l=0.13u ng=1 m=1
xr1f01p x1f01p vss vss rhigh w=0.5e-6 l=10e-6
xr1f01n x1f01n vss vss rhigh w=0.5e-6 l=10e-6
xc1f02p op1 x1f02p cap_cmim w=3.24e-6 l=3.24e-6 $ 15.8 fF
xc1f02n on1 x1f02n cap_cmim w=3.24e-6 l=3.24e-6
xm1f02 x1f02p g02 x1f02n vss sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
xr1f02p x1f02p vss vss rhigh w=0.5e-6 l=10e-6
xr1f02n x1f02n vss vss rhigh w=0.5e-6 l=10e-6
xc1f10p op1 x1f10p cap_cmim w=1.98e-6 l=1.98e-6 $ 5.9 fF
xc1f10n on1 x1f10n cap_cmim w=1.98e-6 l=1.98e-6
xm1f10 x1f10p g10 x1f10n vss sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
xr1f10p x1f10p vss vss rhigh w=0.5e-6 l=10e-6
xr1f10n x1f10n vss vss rhigh w=0.5e-6 l=10e-6
xc1f11p op1 x1f11p cap_cmim w=2.81e-6 l=2.81e-6 $ 11.8 fF
xc1f11n on1 x1f11n cap_cmim w=2.81e-6 l=2.81e-6
xm1f11 x1f11p g11 x1f11n vss sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
xr1f11p x1f11p vss vss rhigh w=0.5e-6 l=10e-6
xr1f11n x1f11n vss vss rhigh w=0.5e-6 l=10e-6
xc1f12p op1 x1f12p cap_cmim w=3.97e-6 l=3.97e-6 $ 23.6 fF
xc1f12n on1 x1f12n cap_cmim w=3.97e-6 l=3.97e-6
xm1f12 x1f12p g12 x1f12n vss sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
xr1f12p x1f12p vss vss rhigh w=0.5e-6 l=10e-6
xr1f12n x1f12n vss vss rhigh w=0.5e-6 l=10e-6
xc1f20p op1 x1f20p cap_cmim w=2.43e-6 l=2.43e-6 $ 8.9 fF
xc1f20n on1 x1f20n cap_cmim w=2.43e-6 l=2.43e-6
xm1f20 x1f20p g20 x1f20n vss sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
xr1f20p x1f20p vss vss rhigh w=0.5e-6 l=10e-6
xr1f20n x1f20n vss vss rhigh w=0.5e-6 l=10e-6
xc1f21p op1 x1f21p cap_cmim w=3.44e-6 l=3.44e-6 $ 17.7 fF
xc1f21n on1 x1f21n cap_cmim w=3.44e-6 l=3.44e-6
xm1f21 x1f21p g21 x1f21n vss sg13_lv_nmos w=1.11u l=0.13u ng=1 m=1
xr1f21p x1f21p vss vss rhigh w=0.5e-6 l=10e-6
xr1f21n x1f21n vss vss rhigh w=0.5e-6 l=10e-6
xc1f22p op1 x1f22p cap_cmim w=4.86e-6 l=4.86e-6 $ 35.5 fF
xc1f22n on1 x1f22n cap_cmim w=4.86e-6 l=4.86e-6
xm1f22 x1f22p g22 x1f22n vss sg13_lv_nmos w=2.21u l=0.13u ng=1 m=1
xr1f22p x1f22p vss vss rhigh w=0.5e-6 l=10e-6
xr1f22n x1f22n vss vss rhigh w=0.5e-6 l=10e-6
xc1f30p op1 x1f30p cap_cmim w=2.98e-6 l=2.98e-6 $ 13.3 fF
xc1f30n on1 x1f30n cap_cmim w=2.98e-6 l=2.98e-6
xm1f30 x1f30p g30 x1f30n vss sg13_lv_nmos w=0.83u l=0.13u ng=1 m=1
xr1f30p x1f30p vss vss rhigh w=0.5e-6 l=10e-6
xr1f30n x1f30n vss vss rhigh w=0.5e-6 l=10e-6
xc1f31p op1 x1f31p cap_cmim w=4.21e-6 l=4.21e-6 $ 26.6 fF
xc1f31n on1 x1f31n cap_cmim w=4.21e-6 l=4.21e-6
xm1f31 x1f31p g31 x1f31n vss sg13_lv_nmos w=1.67u l=0.13u ng=1 m=1
xr1f31p x1f31p vss vss rhigh w=0.5e-6 l=10e-6
xr1f31n x1f31n vss vss rhigh w=0.5e-6 l=10e-6
xc1f32p op1 x1f32p cap_cmim w=5.95e-6 l=5.95e-6 $ 53.2 fF
xc1f32n on1 x1f32n cap_cmim w=5.95e-6 l=5.95e-6
xm1f32 x1f32p g32 x1f32n vss sg13_lv_nmos w=3.32u l=0.13u ng=1 m=1
xr1f32p x1f32p vss vss rhigh w=0.5e-6 l=10e-6
xr1f32n x1f32n vss vss rhigh w=0.5e-6 l=10e-6
* stage 2 units
xc2c1p tapp x2c1p cap_cmim w=4.58e-6 l=4.58e-6
xc2c1n tapn x2c1n cap_cmim w=4.58e-6 l=4.58e-6
xm2c1 x2c1p s3n x2c1n vss sg13_lv_nmos w=1.97u l=0.13u ng=1 m=1
xr2c1p x2c1p vss vss rhigh w=0.5e-6 l=10e-6
xr2c1n x2c1n vss vss rhigh w=0.5e-6 l=10e-6
xc2c2p tapp x2c2p cap_cmim w=5.61e-6 l=5.61e-6
xc2c2n tapn x2c2n cap_cmim w=5.61e-6 l=5.61e-6
xm2c2 x2c2p b4n x2c2n vss sg13_lv_nmos w=2.96u l=0.13u ng=1 m=1
xr2c2p x2c2p vss vss rhigh w=0.5e-6 l=10e-6
xr2c2n x2c2n vss vss rhigh w=0.5e-6 l=10e-6
xc2c3p tapp x2c3p cap_cmim w=6.88e-6 l=6.88e-6
xc2c3n tapn x2c3n cap_cmim w=6.88e-6 l=6.88e-6
xm2c3 x2c3p g3 x2c3n vss sg13_lv_nmos w=4.43u l=0.13u ng=1 m=1
xr2c3p x2c3p vss vss rhigh w=0.5e-6 l=10e-6
xr2c3n x2c3n vss vss rhigh w=0.5e-6 l=10e-6
xc2f00p tapp x2f00p cap_cmim w=1.62e-6 l=1.62e-6
xc2f00n tapn x2f00n cap_cmim w=1.62e-6 l=1.62e-6
xm2f00 x2f00p g00 x2f00n vss sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
xr2f00p x2f00p vss vss rhigh w=0.5e-6 l=10e-6
xr2f00n x2f00n vss vss rhigh w=0.5e-6 l=10e-6
xc2f01p tapp x2f01p cap_cmim w=2.29e-6 l=2.29e-6
xc2f01n tapn x2f01n cap_cmim w=2.29e-6 l=2.29e-6
xm2f01 x2f01p g01 x2f01n vss sg13_lv_nmos w=0.49u l=0.13u ng=1 m=1
xr2f01p x2f01p vss vss rhigh w=0.5e-6 l=10e-6
xr2f01n x2f01n vss vss rhigh w=0.5e-6 l=10e-6
xc2f02p tapp x2f02p cap_cmim w=3.24e-6 l=3.24e-6
xc2f02n tapn x2f02n cap_cmim w=3.24e-6 l=3.24e-6
xm2f02 x2f02p g02 x2f02n vss sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
xr2f02p x2f02p vss vss rhigh w=0.5e-6 l=10e-6
xr2f02n x2f02n vss vss rhigh w=0.5e-6 l=10e-6
xc2f10p tapp x2f10p cap_cmim w=1.98e-6 l=1.98e-6
xc2f10n tapn x2f10n cap_cmim w=1.98e-6 l=1.98e-6
xm2f10 x2f10p g10 x2f10n vss sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
xr2f10p x2f10p vss vss rhigh w=0.5e-6 l=10e-6
xr2f10n x2f10n vss vss rhigh w=0.5e-6 l=10e-6
xc2f11p tapp x2f11p cap_cmim w=2.81e-6 l=2.81e-6
xc2f11n tapn x2f11n cap_cmim w=2.81e-6 l=2.81e-6
xm2f11 x2f11p g11 x2f11n vss sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
xr2f11p x2f11p vss vss rhigh w=0.5e-6 l=10e-6
xr2f11n x2f11n vss vss rhigh w=0.5e-6 l=10e-6
xc2f12p tapp x2f12p cap_cmim w=3.97e-6 l=3.97e-6
xc2f12n tapn x2f12n cap_cmim w=3.97e-6 l=3.97e-6
xm2f12 x2f12p g12 x2f12n vss sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
xr2f12p x2f12p vss vss rhigh w=0.5e-6 l=10e-6
xr2f12n x2f12n vss vss rhigh w=0.5e-6 l=10e-6
xc2f20p tapp x2f20p cap_cmim w=2.43e-6 l=2.43e-6
xc2f20n tapn x2f20n cap_cmim w=2.43e-6 l=2.43e-6
xm2f20 x2f20p g20 x2f20n vss sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
xr2f20p x2f20p vss vss rhigh w=0.5e-6 l=10e-6
xr2f20n x2f20n vss vss rhigh w=0.5e-6 l=10e-6
xc2f21p tapp x2f21p cap_cmim w=3.44e-6 l=3.44e-6
xc2f21n tapn x2f21n cap_cmim w=3.44e-6 l=3.44e-6
xm2f21 x2f21p g21 x2f21n vss sg13_lv_nmos w=1.11u l=0.13u ng=1 m=1
xr2f21p x2f21p vss vss rhigh w=0.5e-6 l=10e-6
xr2f21n x2f21n vss vss rhigh w=0.5e-6 l=10e-6
xc2f22p tapp x2f22p cap_cmim w=4.86e-6 l=4.86e-6
xc2f22n tapn x2f22n cap_cmim w=4.86e-6 l=4.86e-6
xm2f22 x2f22p g22 x2f22n vss sg13_lv_nmos w=2.21u l=0.13u ng=1 m=1
xr2f22p x2f22p vss vss rhigh w=0.5e-6 l=10e-6
xr2f22n x2f22n vss vss rhigh w=0.5e-6 l=10e-6
xc2f30p tapp x2f30p cap_cmim w=2.98e-6 l=2.98e-6
xc2f30n tapn x2f30n cap_cmim w=2.98e-6 l=2.98e-6
xm2f30 x2f30p g30 x2f30n vss sg13_lv_nmos w=0.83u l=0.13u ng=1 m=1
xr2f30p x2f30p vss vss rhigh w=0.5e-6 l=10e-6
xr2f30n x2f30n vss vss rhigh w=0.5e-6 l=10e-6
xc2f31p tapp x2f31p cap_cmim w=4.21e-6 l=4.21e-6
xc2f31n tapn x2f31n cap_cmim w=4.21e-6 l=4.21e-6
xm2f31 x2f31p g31 x2f31n vss sg13_lv_nmos w=1.67u l=0.13u ng=1 m=1
xr2f31p x2f31p vss vss rhigh w=0.5e-6 l=10e-6
xr2f31n x2f31n vss vss rhigh w=0.5e-6 l=10e-6
xc2f32p tapp x2f32p cap_cmim w=5.95e-6 l=5.95e-6
xc2f32n tapn x2f32n cap_cmim w=5.95e-6 l=5.95e-6
xm2f32 x2f32p g32 x2f32n vss sg13_lv_nmos w=3.32u l=0.13u ng=1 m=1
xr2f32p x2f32p vss vss rhigh w=0.5e-6 l=10e-6
xr2f32n x2f32n vss vss rhigh w=0.5e-6 l=10e-6
* stage 3 units
xc3c1p op3 x3c1p cap_cmim w=4.58e-6 l=4.58e-6
xc3c1n on3 x3c1n cap_cmim w=4.58e-6 l=4.58e-6
xm3c1 x3c1p s3n x3c1n vss sg13_lv_nmos w=1.97u l=0.13u ng=1 m=1
xr3c1p x3c1p vss vss rhigh w=0.5e-6 l=10e-6
xr3c1n x3c1n vss vss rhigh w=0.5e-6 l=10e-6
xc3c2p op3 x3c2p cap_cmim w=5.61e-6 l=5.61e-6
xc3c2n on3 x3c2n cap_cmim w=5.61e-6 l=5.61e-6
xm3c2 x3c2p b4n x3c2n vss sg13_lv_nmos w=2.96u l=0.13u ng=1 m=1
xr3c2p x3c2p vss vss rhigh w=0.5e-6 l=10e-6
xr3c2n x3c2n vss vss rhigh w=0.5e-6 l=10e-6
xc3c3p op3 x3c3p cap_cmim w=6.88e-6 l=6.88e-6
xc3c3n on3 x3c3n cap_cmim w=6.88e-6 l=6.88e-6
xm3c3 x3c3p g3 x3c3n vss sg13_lv_nmos w=4.43u l=0.13u ng=1 m=1
xr3c3p x3c3p vss vss rhigh w=0.5e-6 l=10e-6
xr3c3n x3c3n vss vss rhigh w=0.5e-6 l=10e-6
xc3f00p op3 x3f00p cap_cmim w=1.62e-6 l=1.62e-6
xc3f00n on3 x3f00n cap_cmim w=1.62e-6 l=1.62e-6
xm3f00 x3f00p g00 x3f00n vss sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
xr3f00p x3f00p vss vss rhigh w=0.5e-6 l=10e-6
xr3f00n x3f00n vss vss rhigh w=0.5e-6 l=10e-6
xc3f01p op3 x3f01p cap_cmim w=2.29e-6 l=2.29e-6
xc3f01n on3 x3f01n cap_cmim w=2.29e-6 l=2.29e-6
xm3f01 x3f01p g01 x3f01n vss sg13_lv_nmos w=0.49u l=0.13u ng=1 m=1
xr3f01p x3f01p vss vss rhigh w=0.5e-6 l=10e-6
xr3f01n x3f01n vss vss rhigh w=0.5e-6 l=10e-6
xc3f02p op3 x3f02p cap_cmim w=3.24e-6 l=3.24e-6
xc3f02n on3 x3f02n cap_cmim w=3.24e-6 l=3.24e-6
xm3f02 x3f02p g02 x3f02n vss sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
xr3f02p x3f02p vss vss rhigh w=0.5e-6 l=10e-6
xr3f02n x3f02n vss vss rhigh w=0.5e-6 l=10e-6
xc3f10p op3 x3f10p cap_cmim w=1.98e-6 l=1.98e-6
xc3f10n on3 x3f10n cap_cmim w=1.98e-6 l=1.98e-6
xm3f10 x3f10p g10 x3f10n vss sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
xr3f10p x3f10p vss vss rhigh w=0.5e-6 l=10e-6
xr3f10n x3f10n vss vss rhigh w=0.5e-6 l=10e-6
xc3f11p op3 x3f11p cap_cmim w=2.81e-6 l=2.81e-6
xc3f11n on3 x3f11n cap_cmim w=2.81e-6 l=2.81e-6
xm3f11 x3f11p g11 x3f11n vss sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
xr3f11p x3f11p vss vss rhigh w=0.5e-6 l=10e-6
xr3f11n x3f11n vss vss rhigh w=0.5e-6 l=10e-6
xc3f12p op3 x3f12p cap_cmim w=3.97e-6 l=3.97e-6
xc3f12n on3 x3f12n cap_cmim w=3.97e-6 l=3.97e-6
xm3f12 x3f12p g12 x3f12n vss sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
xr3f12p x3f12p vss vss rhigh w=0.5e-6 l=10e-6
xr3f12n x3f12n vss vss rhigh w=0.5e-6 l=10e-6
xc3f20p op3 x3f20p cap_cmim w=2.43e-6 l=2.43e-6
xc3f20n on3 x3f20n cap_cmim w=2.43e-6 l=2.43e-6
xm3f20 x3f20p g20 x3f20n vss sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
xr3f20p x3f20p vss vss rhigh w=0.5e-6 l=10e-6
xr3f20n x3f20n vss vss rhigh w=0.5e-6 l=10e-6
xc3f21p op3 x3f21p cap_cmim w=3.44e-6 l=3.44e-6
xc3f21n on3 x3f21n cap_cmim w=3.44e-6 l=3.44e-6
xm3f21 x3f21p g21 x3f21n vss sg13_lv_nmos w=1.11u l=0.13u ng=1 m=1
xr3f21p x3f21p vss vss rhigh w=0.5e-6 l=10e-6
xr3f21n x3f21n vss vss rhigh w=0.5e-6 l=10e-6
xc3f22p op3 x3f22p cap_cmim w=4.86e-6 l=4.86e-6
xc3f22n on3 x3f22n cap_cmim w=4.86e-6 l=4.86e-6
xm3f22 x3f22p g22 x3f22n vss sg13_lv_nmos w=2.21u l=0.13u ng=1 m=1
xr3f22p x3f22p vss vss rhigh w=0.5e-6 l=10e-6
xr3f22n x3f22n vss vss rhigh w=0.5e-6 l=10e-6
xc3f30p op3 x3f30p cap_cmim w=2.98e-6 l=2.98e-6
xc3f30n on3 x3f30n cap_cmim w=2.98e-6 l=2.98e-6
xm3f30 x3f30p g30 x3f30n vss sg13_lv_nmos w=0.83u l=0.13u ng=1 m=1
xr3f30p x3f30p vss vss rhigh w=0.5e-6 l=10e-6
xr3f30n x3f30n vss vss rhigh w=0.5e-6 l=10e-6
xc3f31p op3 x3f31p cap_cmim w=4.21e-6 l=4.21e-6
xc3f31n on3 x3f31n cap_cmim w=4.21e-6 l=4.21e-6
xm3f31 x3f31p g31 x3f31n vss sg13_lv_nmos w=1.67u l=0.13u ng=1 m=1
xr3f31p x3f31p vss vss rhigh w=0.5e-6 l=10e-6
xr3f31n x3f31n vss vss rhigh w=0.5e-6 l=10e-6
xc3f32p op3 x3f32p cap_cmim w=5.95e-6 l=5.95e-6
xc3f32n on3 x3f32n cap_cmim w=5.95e-6 l=5.95e-6
xm3f32 x3f32p g32 x3f32n vss sg13_lv_nmos w=3.32u l=0.13u ng=1 m=1
xr3f32p x3f32p vss vss rhigh w=0.5e-6 l=10e-6
xr3f32n x3f32n vss vss rhigh w=0.5e-6 l=10e-6
* stage 4 units
xc4c1p ringp x4c1p cap_cmim w=4.58e-6 l=4.58e-6
xc4c1n ringn x4c1n cap_cmim w=4.58e-6 l=4.58e-6
xm4c1 x4c1p s3n x4c1n vss sg13_lv_nmos w=1.97u l=0.13u ng=1 m=1
xr4c1p x4c1p vss vss rhigh w=0.5e-6 l=10e-6
xr4c1n x4c1n vss vss rhigh w=0.5e-6 l=10e-6
xc4c2p ringp x4c2p cap_cmim w=5.61e-6 l=5.61e-6
xc4c2n ringn x4c2n cap_cmim w=5.61e-6 l=5.61e-6
xm4c2 x4c2p b4n x4c2n vss sg13_lv_nmos w=2.96u l=0.13u ng=1 m=1
xr4c2p x4c2p vss vss rhigh w=0.5e-6 l=10e-6
xr4c2n x4c2n vss vss rhigh w=0.5e-6 l=10e-6
xc4c3p ringp x4c3p cap_cmim w=6.88e-6 l=6.88e-6
xc4c3n ringn x4c3n cap_cmim w=6.88e-6 l=6.88e-6
xm4c3 x4c3p g3 x4c3n vss sg13_lv_nmos w=4.43u l=0.13u ng=1 m=1
xr4c3p x4c3p vss vss rhigh w=0.5e-6 l=10e-6
xr4c3n x4c3n vss vss rhigh w=0.5e-6 l=10e-6
xc4f00p ringp x4f00p cap_cmim w=1.62e-6 l=1.62e-6
xc4f00n ringn x4f00n cap_cmim w=1.62e-6 l=1.62e-6
xm4f00 x4f00p g00 x4f00n vss sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
xr4f00p x4f00p vss vss rhigh w=0.5e-6 l=10e-6
xr4f00n x4f00n vss vss rhigh w=0.5e-6 l=10e-6
xc4f01p ringp x4f01p cap_cmim w=2.29e-6 l=2.29e-6
xc4f01n ringn x4f01n cap_cmim w=2.29e-6 l=2.29e-6
xm4f01 x4f01p g01 x4f01n vss sg13_lv_nmos w=0.49u l=0.13u ng=1 m=1
xr4f01p x4f01p vss vss rhigh w=0.5e-6 l=10e-6
xr4f01n x4f01n vss vss rhigh w=0.5e-6 l=10e-6
xc4f02p ringp x4f02p cap_cmim w=3.24e-6 l=3.24e-6
xc4f02n ringn x4f02n cap_cmim w=3.24e-6 l=3.24e-6
xm4f02 x4f02p g02 x4f02n vss sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
xr4f02p x4f02p vss vss rhigh w=0.5e-6 l=10e-6
xr4f02n x4f02n vss vss rhigh w=0.5e-6 l=10e-6
xc4f10p ringp x4f10p cap_cmim w=1.98e-6 l=1.98e-6
xc4f10n ringn x4f10n cap_cmim w=1.98e-6 l=1.98e-6
xm4f10 x4f10p g10 x4f10n vss sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
xr4f10p x4f10p vss vss rhigh w=0.5e-6 l=10e-6
xr4f10n x4f10n vss vss rhigh w=0.5e-6 l=10e-6
xc4f11p ringp x4f11p cap_cmim w=2.81e-6 l=2.81e-6
xc4f11n ringn x4f11n cap_cmim w=2.81e-6 l=2.81e-6
xm4f11 x4f11p g11 x4f11n vss sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
xr4f11p x4f11p vss vss rhigh w=0.5e-6 l=10e-6
xr4f11n x4f11n vss vss rhigh w=0.5e-6 l=10e-6
xc4f12p ringp x4f12p cap_cmim w=3.97e-6 l=3.97e-6
xc4f12n ringn x4f12n cap_cmim w=3.97e-6 l=3.97e-6
xm4f12 x4f12p g12 x4f12n vss sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
xr4f12p x4f12p vss vss rhigh w=0.5e-6 l=10e-6
xr4f12n x4f12n vss vss rhigh w=0.5e-6 l=10e-6
xc4f20p ringp x4f20p cap_cmim w=2.43e-6 l=2.43e-6
xc4f20n ringn x4f20n cap_cmim w=2.43e-6 l=2.43e-6
xm4f20 x4f20p g20 x4f20n vss sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
xr4f20p x4f20p vss vss rhigh w=0.5e-6 l=10e-6
xr4f20n x4f20n vss vss rhigh w=0.5e-6 l=10e-6
xc4f21p ringp x4f21p cap_cmim w=3.44e-6 l=3.44e-6
xc4f21n ringn x4f21n cap_cmim w=3.44e-6 l=3.44e-6
xm4f21 x4f21p g21 x4f21n vss sg13_lv_nmos w=1.11u l=0.13u ng=1 m=1
xr4f21p x4f21p vss vss rhigh w=0.5e-6 l=10e-6
xr4f21n x4f21n vss vss rhigh w=0.5e-6 l=10e-6
xc4f22p ringp x4f22p cap_cmim w=4.86e-6 l=4.86e-6
xc4f22n ringn x4f22n cap_cmim w=4.86e-6 l=4.86e-6
xm4f22 x4f22p g22 x4f22n vss sg13_lv_nmos w=2.21u l=0.13u ng=1 m=1
xr4f22p x4f22p vss vss rhigh w=0.5e-6 l=10e-6
xr4f22n x4f22n vss vss rhigh w=0.5e-6 l=10e-6
xc4f30p ringp x4f30p cap_cmim w=2.98e-6 l=2.98e-6
xc4f30n ringn x4f30n cap_cmim w=2.98e-6 l=2.98e-6
xm4f30 x4f30p g30 x4f30n vss sg13_lv_nmos w=0.83u l=0.13u ng=1 m=1
xr4f30p x4f30p vss vss rhigh w=0.5e-6 l=10e-6
xr4f30n x4f30n vss vss rhigh w=0.5e-6 l=10e-6
xc4f31p ringp x4f31p cap_cmim w=4.21e-6 l=4.21e-6
xc4f31n ringn x4f31n cap_cmim w=4.21e-6 l=4.21e-6
xm4f31 x4f31p g31 x4f31n vss sg13_lv_nmos w=1.67u l=0.13u ng=1 m=1
xr4f31p x4f31p vss vss rhigh w=0.5e-6 l=10e-6
xr4f31n x4f31n vss vss rhigh w=0.5e-6 l=10e-6
xc4f32p ringp x4f32p cap_cmim w=5.95e-6 l=5.95e-6
xc4f32n ringn x4f32n cap_cmim w=5.95e-6 l=5.95e-6
xm4f32 x4f32p g32 x4f32n vss sg13_lv_nmos w=3.32u l=0.13u ng=1 m=1
xr4f32p x4f32p vss vss rhigh w=0.5e-6 l=10e-6
xr4f32n x4f32n vss vss rhigh w=0.5e-6 l=10e-6

* pulse generator, about 53 ps at tt from five inverter delays
xu30 dlyn dly vdd vss sg13g2_inv_2 $ the only gate on dly
xu31 d0 dlyn vdd vss sg13g2_inv_1
xu32 d1 d0 vdd vss sg13g2_inv_1
xu33 d2 d1 vdd vss sg13g2_inv_1
xu34 d3 d2 vdd vss sg13g2_inv_1
xu35 d4 d3 vdd vss sg13g2_inv_1
xu36 d5 d4 vdd vss sg13g2_inv_1
xu40 pn d0 d5 inj_en vdd vss sg13g2_nand3_1
xu41 p1 pn vdd vss sg13g2_inv_1 $ the nand3 cannot drive the switch directly
xu42 p2 p1 vdd vss sg13g2_inv_2
xu43 pulse p2 vdd vss sg13g2_inv_4

* injection into op1
* A current pulse on one output moves the stage 1 crossing itself, earlier when
* op1 falls and later when it rises, so the pull changes sign over the ring
* period with one lock point a period (doc/notes/injection-attempts.md).
xq50 ci ib_inj ei vss npn13G2 Nx=1 m=20 $ 20 ib_inj units, 2 mA at tt
xr50 ei si vss rppd w=1e-6 l=3.62e-6 m=20
xm50 si pulse vss vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1 $ 20 ohm, small beside the 50 ohm of the units
xq51 op1 kv ci vss npn13G2 Nx=1 m=2 $ cascode, 1 mA a device in the pulse, near the 300 GHz fT peak (table npn13g2)
xr51 ci vss vss rppd w=0.5e-6 l=140e-6 $ 20 uA keeps the cascode on between pulses, so ci is back at its conducting level before the next one
xq51n on1 kv cin vss npn13G2 Nx=1 m=2 $ idle copy of xq51, so on1 carries the same load and current as op1
xr51n cin vss vss rppd w=0.5e-6 l=140e-6

* cascode bias at vcc - vbe
xq52 vcc vcc kb vss npn13G2 Nx=1
xr52 kb kr vss rppd w=1e-6 l=18e-6 $ 0.5 V drop keeps xq53 under 1.6 V vce
xq53 kr ib_inj ek vss npn13G2 Nx=1
xr53 ek vss vss rppd w=1e-6 l=3.62e-6
xc50 vcc kb cap_cmim w=15e-6 l=15e-6
xc51 ib_inj vss cap_cmim w=15e-6 l=15e-6 $ supplies the base charge of the injection units
* kv sits a third of vcc - kb, about 0.26 V, below vcc. With its base at vcc
* the cascode's base-collector junction conducted on the op1 swing
* (doc/notes/injection-cascode-bias.md); lower down, the cascode takes more vce.
xr54 vcc kv vss rppd w=1e-6 l=36e-6 $ 9.3 kohm, 28 uA at tt
xr55 kv kb vss rppd w=1e-6 l=72e-6 $ 18.5 kohm
xc52 vcc kv cap_cmim w=20e-6 l=20e-6 $ 0.6 pF holds kv through the pulse
.ends ilro
