* jamclk loop filter
*
* cap_cmim unit for C1: w = l = 51.6 um, 4.0 pF, inside the kit cell's 8 pF limit.

.subckt filter vctrl vint vss
XR vctrl vint vss rppd w=2e-6 l=38.4e-6 $ 5 kohm zero resistor
XC1 vint vss cap_cmim w=51.6e-6 l=51.6e-6 m=40 $ 40 units of 4.0 pF, 160 pF
XC2 vctrl vss cap_cmim w=46.15e-6 l=46.15e-6 m=2 $ 2 units of 3.2 pF, 6.4 pF
.ends filter
