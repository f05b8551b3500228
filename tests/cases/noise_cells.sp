* two made-up cells for the noise budget's probe copies
.subckt chain a y vdd vss
xi1 m1 a vdd vss sg13g2_inv_1
xi2 m2 m1 vdd vss sg13g2_inv_1
xi3 y m2 vdd vss sg13g2_inv_1
.ends chain
.subckt ilro tsw tcc band0 band1 band2 band3 band4 dly inj_en ib_inj ringp ringn tapp tapn vdd vcc vss
+ extra
xrl1p vcc op1 vss rsil w=1e-6 l=42.5e-6
xu30 dlyn dly vdd vss sg13g2_inv_2
xu31 d0 dlyn vdd vss sg13g2_inv_1
xu40 pn d0 d5 inj_en vdd vss sg13g2_nand3_1
xu41 p1 pn vdd vss sg13g2_inv_1
xu42 p2 p1 vdd vss sg13g2_inv_2
xu43 pulse p2 vdd vss sg13g2_inv_4
xu36 d5 d0 vdd vss sg13g2_inv_1
xm50 si pulse vss vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
xr50 ei si vss rppd w=1e-6 l=3.62e-6 m=20
xrl1n vcc on1 vss rsil w=1e-6 l=42.5e-6
xrl3p vcc op3 vss rsil w=1e-6 l=42.5e-6
xrl3n vcc on3 vss rsil w=1e-6 l=42.5e-6
.ends ilro
