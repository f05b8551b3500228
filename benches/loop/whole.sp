* every analog block on transistors at the preset band and n, from zero; the ring runs free until it is
* steady, and the reference edges and dcode are placed once its period and phase are known

vdd vdd 0 pwl(0 0 20p @VDD@)
vcc vcc 0 pwl(0 0 0.5n @VCC@)
xhi hi vdd 0 sg13g2_tiehi
xlo lo vdd 0 sg13g2_tielo

* reference through 50 ohm with 100 ps edges, first placed past the stop time
vref vref_src 0 pwl(@REFERENCE@)
rvref vref_src ref_in 50

* codes and controls as the logic drives them, through kit buffers
@LOGIC@

xdut ref_in hi hi @BAND@ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 @DIVIDE@ inj_en track hold lo clkp clkn div div4 early inwin vlo vhi vdd vcc 0 jamclk

@SPINE_LOAD@

@INITIAL@

@SAVE@
.tran 0.5p @TSTOP@ 0 @STEP@ uic
