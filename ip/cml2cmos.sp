.subckt cml2cmos divp divn div ib_cml vdd vcc vss

* followers into dividers, about 0.75 V common mode because vcc - vbe tracks over corners
XQFp vcc divp fp vss npn13G2 Nx=1 $ 100 uA follower, table npn13g2
XRp1 fp dp vss rppd w=1e-6 l=31.6e-6 $ 8.2 kohm
XRp2 dp vss vss rppd w=1e-6 l=30.1e-6 $ 7.8 kohm, ratio 0.49
XQFn vcc divn fn vss npn13G2 Nx=1
XRn1 fn dn vss rppd w=1e-6 l=31.6e-6
XRn2 dn vss vss rppd w=1e-6 l=30.1e-6
XCp fp dp cap_cmim w=3.5e-6 l=3.5e-6 $ about 18 fF across xrp1, speeds the divider into the comparator gates
XCn fn dn cap_cmim w=3.5e-6 l=3.5e-6 $ matches xcp
cwp dp vss 2f
cwn dn vss 2f

* comparator
XM1 a dp t vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 $ gm/id 10 at 100 uA, small for little miller load, table lv_nmos
XM2 b dn t vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 $ matches xm1
XM3 a a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 $ gm/id 9, table lv_pmos
XM4 b a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 $ matches xm3
XM5 t nb vss vss sg13_lv_nmos w=4u l=0.26u ng=1 m=1 $ 200 uA tail, twice xm8
cwb b vss 2f

* tail bias from one unit of ib_cml
XQB pb ib_cml be vss npn13G2 Nx=1 $ unit copy
XRB be vss vss rppd w=1e-6 l=3.62e-6 $ unit emitter resistor of ip/bias.sp
XM6 pb pb vdd vdd sg13_lv_pmos w=8u l=0.26u ng=1 m=1 $ wide, keeps xqb out of saturation, table lv_pmos
XM7 nb pb vdd vdd sg13_lv_pmos w=8u l=0.26u ng=1 m=1 $ matches xm6
XM8 nb nb vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=1 $ gm/id 11 at 100 uA, table lv_nmos

* output
XU1 c b vdd vss sg13g2_inv_1
XU2 div c vdd vss sg13g2_inv_4 $ fanout 4, a sharp div edge into the detector, div4 and 20 fF of wire

.ends cml2cmos
