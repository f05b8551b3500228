* jamclk top level: every analog block of the multiplier; the logic drives the static codes

.subckt jamclk ref_in en rst_n band0 band1 band2 band3 band4 dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9
+ n0 n1 n2 n3 n4 n5 inj_en track hold preset clkp clkn div div4 early inwin vlo vhi vdd vcc vss

* bias and reference
xbias en ib_vtoi ib_cp ib_cml ib_ring ib_inj vdd vcc vss bias
xrefbuf ref_in ref vdd vss refbuf
xdcdl ref dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dly vdd vss dcdl

* oscillator
xvtoi vctrl ib_vtoi ib_ring tsw tcc vdd vcc vss vtoi
xring tsw tcc band0 band1 band2 band3 band4 dly inj_en ib_inj ringp ringn tapp tapn vdd vcc vss ilro
xspine ringp ringn clkp clkn ib_cml vcc vss spine

* feedback divider
xcmlbuf tapp tapn ckp ckn ib_cml vcc vss cmlbuf
xdivider ckp ckn n0 n1 n2 n3 n4 n5 divp divn ib_cml vdd vcc vss divider
xcml2cmos divp divn div ib_cml vdd vcc vss cml2cmos
xdiv4 div rst_n div4 vdd vss div4

* detector, pump and filter
xpfd ref div track rst_n up dn tup tdn early inwin vdd vss pfd
xpump up dn tup tdn hold preset ib_cp vctrl vint vlo vhi vdd vss pump
xfilter vctrl vint vss filter

* wire loads of the long nets
cwref ref vss 20f
cwdly dly vss 10f
cwdiv div vss 20f
cwvctrl vctrl vss 20f

.ends jamclk
