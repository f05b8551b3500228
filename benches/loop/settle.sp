* transistor bias, refbuf, dcdl, pfd, pump, filter and vtoi around the behavioural ring, pulser and divider
* of behavioural.sp. dcode, inj_en, hold and track come from sources through kit buffers, as from the logic;
* the bench sets them at its stops, while ref and dly are low

vdd vdd 0 pwl(0 0 20p @VDD@)
vcc vcc 0 pwl(0 0 0.5n @VCC@)
xhi hi vdd 0 sg13g2_tiehi
xlo lo vdd 0 sg13g2_tielo

* reference through 50 ohm with 100 ps edges
vref vref_src 0 pulse(0 @VDD@ @START@ 100p 100p @HIGH@ @T_REF@)
rvref vref_src ref_in 50

xbias hi ib_vtoi ib_cp ib_cml ib_ring ib_inj vdd vcc 0 bias
xrefbuf ref_in ref vdd 0 refbuf
xdcdl ref dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dly vdd 0 dcdl
xpulsein pulsein dly vdd 0 sg13g2_inv_2
xpulsenext pulsenext pulsein vdd 0 sg13g2_inv_1
xvtoi vctrl ib_vtoi ib_ring tsw tcc vdd vcc 0 vtoi

* vtoi's load: the forty tail units of each line in the four ring stages, collectors on 250 ohm from vcc
xtailsw tailc tsw tailsw_e 0 npn13G2 Nx=1 m=40
xtailsw_r tailsw_e 0 0 rppd w=1e-6 l=7.5e-6 m=40
xtailcc tailc tcc tailcc_e 0 npn13G2 Nx=1 m=40
xtailcc_r tailcc_e 0 0 rppd w=1e-6 l=7.5e-6 m=40
xtailc vcc tailc 0 rppd w=1e-6 l=3.62e-6 m=4

xpfd ref div track hi up dn tup tdn early inwin vdd 0 pfd
xpump up dn tup tdn hold lo ib_cp vctrl vint vlo vhi vdd 0 pump
xfilter vctrl vint 0 filter

* wire loads of the long nets, as in the top level
cwref ref 0 20f
cwdly dly 0 10f
cwvctrl vctrl 0 20f

* the logic's outputs: fallback until the bench's first stop, then calibration with the pump on hold, then tracking
@CONTROLS@

* behavioural ring, pulser and divider
bsteer steer 0 v = v(tcc) - v(tsw)
vdetune detune 0 dc 0
xringm steer detune pinj th 0 ring_model freq=@FREQ@ width=@WIDTH@ centre=@CENTRE@ cos1=@COS1@ cos2=@COS2@
+ sin1=@SIN1@ sin2=@SIN2@ t_run=@START@
xpulserm dly inj_en pinj vdd 0 pulser_model width=@WIDTH@
xdivm th div vdd 0 divider_model divide=@DIVIDE@ latency=0 freq=@FREQ@

* filter preset on the capacitors' own nodes, and the ring phase held until t_run
.ic v(vctrl)=@VCTRL@ v(vint)=@VCTRL@ v(xfilter.xc1.1)=@VCTRL@ v(xfilter.xc2.1)=@VCTRL@ v(th)=@TH@

.tran 1p @TSTOP@ 0 @STEP@ uic
