.subckt dcdl ref dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dly vdd vss

* input buffer
* inv_1 input keeps the load on ref to one small gate; the second inv_1 gives stage 1
* the same drive as every later stage, whose input comes from an inv_1 receiver
xin0 refn ref vdd vss sg13g2_inv_1
xin1 u0 refn vdd vss sg13g2_inv_1
cw0 refn vss 2f
cw1 u0 vss 2f

* segment decode, sel low for every segment at or below dc9..dc7
xt1 sel1 dc9 dc8 dc7 vdd vss sg13g2_nor3_1
xt2 sel2 dc9 dc8 vdd vss sg13g2_nor2_1
xt3 sel3 dc8 dc7 dc9 vdd vss sg13g2_a21oi_1
xt4 sel4 dc9 vdd vss sg13g2_inv_1
xt5 sel5 dc8 dc7 dc9 vdd vss sg13g2_o21ai_1
xt6 sel6 dc9 dc8 vdd vss sg13g2_nand2_1
xt7 sel7 dc9 dc8 dc7 vdd vss sg13g2_nand3_1

* select drivers
* Every select line is driven in proportion to the units it switches (inv_1 for one unit,
* buf_16 for a segment of 16). The switch channels kick their select line on every edge, and
* with one weak gate per segment each segment came out up to two coarse steps longer than
* the fifteen binary units it replaces.
xg1 on1 sel1 vdd vss sg13g2_buf_16
xg2 on2 sel2 vdd vss sg13g2_buf_16
xg3 on3 sel3 vdd vss sg13g2_buf_16
xg4 on4 sel4 vdd vss sg13g2_buf_16
xg5 on5 sel5 vdd vss sg13g2_buf_16
xg6 on6 sel6 vdd vss sg13g2_buf_16
xg7 on7 sel7 vdd vss sg13g2_buf_16
xb0 on_b0 dc0 vdd vss sg13g2_inv_1
xb1 on_b1 dc1 vdd vss sg13g2_inv_1
xb2 on_b2 dc2 vdd vss sg13g2_inv_1
xb3 on_b3 dc3 vdd vss sg13g2_inv_1
xb4 on_b4 dc4 vdd vss sg13g2_inv_2
xb5 on_b5 dc5 vdd vss sg13g2_inv_4
xb6 on_b6 dc6 vdd vss sg13g2_inv_8

* stage 1, segment 1
* inv_4 pulls each loaded node down on the rising edge of dly; 16 units then give edges
* under 300 ps at slow, and every loaded stage is built alike so that units weigh the same
xd1 l1 u0 vdd vss sg13g2_inv_4
* pmos switch passes the falling edge down to |vtp|; 1.4u a unit keeps its on resistance
* low enough that every coarse step stays between 5 and 8.2 ps at tt
* unit load is an nmos gate of 0.82u x 1u, 6.6 ps at tt, sized for 620 ps around code 64 at
* fast (doc/notes/dcdl-span-64.md); unlike cap_cmim it does not move
* against the drive, so the step moves 1.8:1 from slow to fast (2.3:1 with cap_cmim,
* doc/notes/dcdl-loads.md)
* keeper at minimum size holds an off unit at vss, so no gate floats
xs1_0 l1_0 on1 l1 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=16
xc1_0 vss l1_0 vss vss sg13_lv_nmos w=0.82u l=1u ng=1 m=16
xk1_0 l1_0 on1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
xr1 u1 l1 vdd vss sg13g2_inv_1
cw2 l1 vss 4f
cw3 u1 vss 2f

* stage 2, segment 2
xd2 l2 u1 vdd vss sg13g2_inv_4
xs2_0 l2_0 on2 l2 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=16
xc2_0 vss l2_0 vss vss sg13_lv_nmos w=0.82u l=1u ng=1 m=16
xk2_0 l2_0 on2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
xr2 u2 l2 vdd vss sg13g2_inv_1
cw4 l2 vss 4f
cw5 u2 vss 2f

* stage 3, segment 3
xd3 l3 u2 vdd vss sg13g2_inv_4
xs3_0 l3_0 on3 l3 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=16
xc3_0 vss l3_0 vss vss sg13_lv_nmos w=0.82u l=1u ng=1 m=16
xk3_0 l3_0 on3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
xr3 u3 l3 vdd vss sg13g2_inv_1
cw6 l3 vss 4f
cw7 u3 vss 2f

* stage 4, segment 4
xd4 l4 u3 vdd vss sg13g2_inv_4
xs4_0 l4_0 on4 l4 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=16
xc4_0 vss l4_0 vss vss sg13_lv_nmos w=0.82u l=1u ng=1 m=16
xk4_0 l4_0 on4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
xr4 u4 l4 vdd vss sg13g2_inv_1
cw8 l4 vss 4f
cw9 u4 vss 2f

* stage 5, segment 5
xd5 l5 u4 vdd vss sg13g2_inv_4
xs5_0 l5_0 on5 l5 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=16
xc5_0 vss l5_0 vss vss sg13_lv_nmos w=0.82u l=1u ng=1 m=16
xk5_0 l5_0 on5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
xr5 u5 l5 vdd vss sg13g2_inv_1
cw10 l5 vss 4f
cw11 u5 vss 2f

* stage 6, segment 6
xd6 l6 u5 vdd vss sg13g2_inv_4
xs6_0 l6_0 on6 l6 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=16
xc6_0 vss l6_0 vss vss sg13_lv_nmos w=0.82u l=1u ng=1 m=16
xk6_0 l6_0 on6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
xr6 u6 l6 vdd vss sg13g2_inv_1
cw12 l6 vss 4f
cw13 u6 vss 2f

* stage 7, segment 7
xd7 l7 u6 vdd vss sg13g2_inv_4
xs7_0 l7_0 on7 l7 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=16
xc7_0 vss l7_0 vss vss sg13_lv_nmos w=0.82u l=1u ng=1 m=16
xk7_0 l7_0 on7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
xr7 u7 l7 vdd vss sg13g2_inv_1
cw14 l7 vss 4f
cw15 u7 vss 2f

* stage 8, coarse binary, dc3..dc6
xd8 l8 u7 vdd vss sg13g2_inv_4
* the same unit as the segments, in binary multiples
xs8_0 l8_0 on_b3 l8 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
xc8_0 vss l8_0 vss vss sg13_lv_nmos w=0.82u l=1u ng=1 m=1
xk8_0 l8_0 on_b3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xs8_1 l8_1 on_b4 l8 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=2
xc8_1 vss l8_1 vss vss sg13_lv_nmos w=0.82u l=1u ng=1 m=2
xk8_1 l8_1 on_b4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
xs8_2 l8_2 on_b5 l8 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=4
xc8_2 vss l8_2 vss vss sg13_lv_nmos w=0.82u l=1u ng=1 m=4
xk8_2 l8_2 on_b5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
xs8_3 l8_3 on_b6 l8 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=8
xc8_3 vss l8_3 vss vss sg13_lv_nmos w=0.82u l=1u ng=1 m=8
xk8_3 l8_3 on_b6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8
xr8 u8 l8 vdd vss sg13g2_inv_1
cw16 l8 vss 4f
cw17 u8 vss 2f

* stage 9, fine binary, dc0..dc2
xd9 l9 u8 vdd vss sg13g2_inv_4
* fine unit 0.33u x 0.4u with a 0.28u switch is about a fifth of a coarse step, so each stays
* under 2 ps at slow; seven fine steps cover the largest coarse step at tt and slow, and fall
* 0.24 ps short of it at fast
xs9_0 l9_0 on_b0 l9 vdd sg13_lv_pmos w=0.28u l=0.13u ng=1 m=1
xc9_0 vss l9_0 vss vss sg13_lv_nmos w=0.33u l=0.4u ng=1 m=1
xk9_0 l9_0 on_b0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xs9_1 l9_1 on_b1 l9 vdd sg13_lv_pmos w=0.28u l=0.13u ng=1 m=2
xc9_1 vss l9_1 vss vss sg13_lv_nmos w=0.33u l=0.4u ng=1 m=2
xk9_1 l9_1 on_b1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
xs9_2 l9_2 on_b2 l9 vdd sg13_lv_pmos w=0.28u l=0.13u ng=1 m=4
xc9_2 vss l9_2 vss vss sg13_lv_nmos w=0.33u l=0.4u ng=1 m=4
xk9_2 l9_2 on_b2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
* the same inv_1 receiver drives dly into the pulser's inv_2
xr9 dly l9 vdd vss sg13g2_inv_1
cw18 l9 vss 4f
cw19 dly vss 2f

.ends dcdl
