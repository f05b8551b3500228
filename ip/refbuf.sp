* jamclk reference receiver

.subckt refbuf ref_in ref vdd vss
XI1 n1 ref_in vdd vss sg13g2_inv_2 $ small input load on the 50 ohm source
XI2 n2 n1 vdd vss sg13g2_inv_4 $ fanout 2, sharpens the 100 ps input edge
XI3 n3 n2 vdd vss sg13g2_inv_8 $ fanout 2
XI4 ref n3 vdd vss sg13g2_inv_16 $ fanout 2, 44 ps edges at slow into three flop clocks, the delay line and 30 fF
cw1 n1 vss 1f
cw2 n2 vss 1f
cw3 n3 vss 2f
cw4 ref vss 10f
.ends refbuf
