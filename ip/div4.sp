.subckt div4 div rst_n div4 vdd vss

XF1 q1 q1n div q1n rst_n vdd vss sg13g2_dfrbp_1
XF2 div4 q2n q1 q2n rst_n vdd vss sg13g2_dfrbp_1

.ends div4
