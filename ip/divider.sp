.subckt divider ckp ckn n0 n1 n2 n3 n4 n5 divp divn ib_cml vdd vcc vss

* first cells, currents scaled to their input rates
X0 ckp ckn mod1p mod1n n0 vdd o0p o0n mod0p mod0n ib_cml vcc vss div23 core=4 logic=3 follow=2
X1 o0p o0n mod2p mod2n n1 vdd o1p o1n mod1p mod1n ib_cml vcc vss div23 core=2 logic=2 follow=1
X2 o1p o1n divp divn n2 vdd o2p o2n mod2p mod2n ib_cml vcc vss div23 core=1 logic=1 follow=1

* range extension
* Cell 3 ends the chain while n5 is low (N = 16 to 31) and cell 4 ends it otherwise
* (N = 32 to 63). The modulus output of cell 3 is divp/divn in both ranges.
X3 o2p o2n mod4p mod4n n3 n5 o3p o3n divp divn ib_cml vcc vss div23 core=1 logic=1 follow=1
X4 o3p o3n vcc vcc n4 vss o4p o4n mod4p mod4n ib_cml vcc vss div23 core=1 logic=1 follow=1

.ends divider
