pump static phase error and tracking charge

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vvss vss 0 0
xhigh high vdd vss sg13g2_tiehi
xlow low vdd vss sg13g2_tielo

* clocks at 125 MHz, ref with 100 ps edges
* div runs one warm-up cycle, three cycles at -60, 0 and +60 ps, and one tracking cycle. Its source
* lags by 53 ps so that the offsets, which are measured at the pfd pins, centre on zero. The second
* source runs the offsets in reverse order, so that early is set before the tracking cycle and the
* copy on it gives a tracking sink pulse where the others give a source pulse. div falls when ref
* does, with the 60 ps edges of the divider's converter.
vref src_ref 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
vdiv src_div 0 pwl(0 0
+ 1.0530n 0 1.1130n {vdd} 5.0000n {vdd} 5.0600n 0
+ 8.9930n 0 9.0530n {vdd} 13.0000n {vdd} 13.0600n 0
+ 17.0530n 0 17.1130n {vdd} 21.0000n {vdd} 21.0600n 0
+ 25.1130n 0 25.1730n {vdd} 29.0000n {vdd} 29.0600n 0
+ 33.0530n 0 33.1130n {vdd} 37.0000n {vdd} 37.0600n 0)
vdivr src_divr 0 pwl(0 0
+ 1.0530n 0 1.1130n {vdd} 5.0000n {vdd} 5.0600n 0
+ 9.1130n 0 9.1730n {vdd} 13.0000n {vdd} 13.0600n 0
+ 17.0530n 0 17.1130n {vdd} 21.0000n {vdd} 21.0600n 0
+ 24.9930n 0 25.0530n {vdd} 29.0000n {vdd} 29.0600n 0
+ 33.0530n 0 33.1130n {vdd} 37.0000n {vdd} 37.0600n 0)
* track rises between the last offset cycle and the tracking cycle
vtrack src_track 0 pwl(0 0 30n 0 30.1n {vdd})

* step pacer, not connected to the circuit
* The step is bounded at 160 ps (50 a reference cycle). Near each measured reference edge,
* until the pump and the tracking pair have switched off, the truncation error of this
* capacitor holds the step near 10 ps, because a pump charge of a few fC is far below
* chgtol and sets no step itself.
bpace pace 0 v = (time > 8n && time - 8n*floor(time/8n) > 1.05n && time - 8n*floor(time/8n) < 1.9n) ? sin(6.2832e10*time) : 0
cpace pace 0 1p

* one copy for each held vctrl, which the filter capacitors hold within a few millivolts
* ref and div carry their loads of the top level: ref the delay line at code 512 with the pulser's
* inv_2 on dly and 20 fF of wire, div the div4 flop and 20 fF of wire. xdivc and xdivd are the output
* cells of cml2cmos, xvtoiload stands for the vtoi input, xtrackbuf for the logic's track output, and
* the inverters for the logic inputs.

* vctrl held at 0.35, offsets in reverse order, tracking sink
rref1 src_ref ref_in1 50
rdiv1 src_divr div_in1 50
rtrack1 src_track track_in1 50
xrefbuf1 ref_in1 ref1 vdd vss refbuf
xdivc1 divc1 div_in1 vdd vss sg13g2_inv_1
xdivd1 div1 divc1 vdd vss sg13g2_inv_4
xdiv4_1 div1 high div4_1 vdd vss div4
cwdiv1 div1 vss 20f
xdcdl1 ref1 low low low low low low low low low high dly1 vdd vss dcdl
xdlyload1 dlyn1 dly1 vdd vss sg13g2_inv_2
cwdly1 dly1 vss 10f
cwref1 ref1 vss 20f
xtrackbuf1 track1 track_in1 vdd vss sg13g2_buf_1
xen1 en1 vdd vss sg13g2_tiehi
xbias1 en1 ib_vtoi1 ib_cp1 ib_cml1 ib_ring1 ib_inj1 vdd vcc vss bias
xvtoiload1 ib_vtoi1 ib_vtoi1 vss vss sg13_lv_nmos w=2u l=1u
xpfd1 ref1 div1 track1 high up1 dn1 tup1 tdn1 early1 inwin1 vdd vss pfd
xpump1 up1 dn1 tup1 tdn1 low low ib_cp1 out1 outi1 vlo1 vhi1 vdd vss pump
vsense1 out1 vctrl1 0
vsensei1 outi1 vint1 0
xfilter1 vctrl1 vint1 vss filter
xloade1 early_l1 early1 vdd vss sg13g2_inv_1
xloadw1 inwin_l1 inwin1 vdd vss sg13g2_inv_1
xloadl1 vlo_l1 vlo1 vdd vss sg13g2_inv_1
xloadh1 vhi_l1 vhi1 vdd vss sg13g2_inv_1
.ic v(vctrl1)=0.35 v(vint1)=0.35 v(out1)=0.35 v(outi1)=0.35

* vctrl held at vdd/2, tracking source
rref2 src_ref ref_in2 50
rdiv2 src_div div_in2 50
rtrack2 src_track track_in2 50
xrefbuf2 ref_in2 ref2 vdd vss refbuf
xdivc2 divc2 div_in2 vdd vss sg13g2_inv_1
xdivd2 div2 divc2 vdd vss sg13g2_inv_4
xdiv4_2 div2 high div4_2 vdd vss div4
cwdiv2 div2 vss 20f
xdcdl2 ref2 low low low low low low low low low high dly2 vdd vss dcdl
xdlyload2 dlyn2 dly2 vdd vss sg13g2_inv_2
cwdly2 dly2 vss 10f
cwref2 ref2 vss 20f
xtrackbuf2 track2 track_in2 vdd vss sg13g2_buf_1
xen2 en2 vdd vss sg13g2_tiehi
xbias2 en2 ib_vtoi2 ib_cp2 ib_cml2 ib_ring2 ib_inj2 vdd vcc vss bias
xvtoiload2 ib_vtoi2 ib_vtoi2 vss vss sg13_lv_nmos w=2u l=1u
xpfd2 ref2 div2 track2 high up2 dn2 tup2 tdn2 early2 inwin2 vdd vss pfd
xpump2 up2 dn2 tup2 tdn2 low low ib_cp2 out2 outi2 vlo2 vhi2 vdd vss pump
vsense2 out2 vctrl2 0
vsensei2 outi2 vint2 0
xfilter2 vctrl2 vint2 vss filter
xloade2 early_l2 early2 vdd vss sg13g2_inv_1
xloadw2 inwin_l2 inwin2 vdd vss sg13g2_inv_1
xloadl2 vlo_l2 vlo2 vdd vss sg13g2_inv_1
xloadh2 vhi_l2 vhi2 vdd vss sg13g2_inv_1
.ic v(vctrl2)={vdd/2} v(vint2)={vdd/2} v(out2)={vdd/2} v(outi2)={vdd/2}

* vctrl held at vdd-0.35, tracking source
rref3 src_ref ref_in3 50
rdiv3 src_div div_in3 50
rtrack3 src_track track_in3 50
xrefbuf3 ref_in3 ref3 vdd vss refbuf
xdivc3 divc3 div_in3 vdd vss sg13g2_inv_1
xdivd3 div3 divc3 vdd vss sg13g2_inv_4
xdiv4_3 div3 high div4_3 vdd vss div4
cwdiv3 div3 vss 20f
xdcdl3 ref3 low low low low low low low low low high dly3 vdd vss dcdl
xdlyload3 dlyn3 dly3 vdd vss sg13g2_inv_2
cwdly3 dly3 vss 10f
cwref3 ref3 vss 20f
xtrackbuf3 track3 track_in3 vdd vss sg13g2_buf_1
xen3 en3 vdd vss sg13g2_tiehi
xbias3 en3 ib_vtoi3 ib_cp3 ib_cml3 ib_ring3 ib_inj3 vdd vcc vss bias
xvtoiload3 ib_vtoi3 ib_vtoi3 vss vss sg13_lv_nmos w=2u l=1u
xpfd3 ref3 div3 track3 high up3 dn3 tup3 tdn3 early3 inwin3 vdd vss pfd
xpump3 up3 dn3 tup3 tdn3 low low ib_cp3 out3 outi3 vlo3 vhi3 vdd vss pump
vsense3 out3 vctrl3 0
vsensei3 outi3 vint3 0
xfilter3 vctrl3 vint3 vss filter
xloade3 early_l3 early3 vdd vss sg13g2_inv_1
xloadw3 inwin_l3 inwin3 vdd vss sg13g2_inv_1
xloadl3 vlo_l3 vlo3 vdd vss sg13g2_inv_1
xloadh3 vhi_l3 vhi3 vdd vss sg13g2_inv_1
.ic v(vctrl3)={vdd-0.35} v(vint3)={vdd-0.35} v(out3)={vdd-0.35} v(outi3)={vdd-0.35}

* The operating point always needs gmin stepping here, so the direct attempt is skipped. At ss,
* -40 C and low supplies gmin stepping ends in a NaN without rshunt; its 1 pA at 1 V is under
* 0.01 fC a cycle.
.options klu noopiter rshunt=1e12

.control
tran 20p 40n 0 160p
let vh = v(vdd)[0] / 2
let zero_ps = vector(4)
let gain_up = vector(4)
let gain_dn = vector(4)
let track_fc = vector(4)
let c = 1
while c <= 3
  let off = vector(4)
  let q = vector(4)

  * charge into vctrl and offset of each offset cycle
  * The charge is read from the running integral of the current, because meas integ was found
  * off by up to 1.3 fC from the trapezoid sum of the same points where the step varies.
  let charge = integ(i(vsense$&c))
  let k = 1
  while k <= 3
    let t1 = k * 8.0e-9
    let t2 = t1 + 8.0e-9
    let n = k + 1
    meas tran q1 find charge at=$&t1
    meas tran q2 find charge at=$&t2
    meas tran tr when v(ref$&c)=$&vh rise=$&n
    meas tran td when v(div$&c)=$&vh rise=$&n
    let q[k] = q2 - q1
    let off[k] = td - tr
    let k = k + 1
  end

  * charge into vint in the tracking cycle
  let charge = integ(i(vsensei$&c))
  meas tran q1 find charge at=32n
  meas tran q2 find charge at=40n
  let track_fc[c] = (q2 - q1) * 1e15

  * the middle cycle is at zero, the outer ones at -60 and +60 ps in either order
  let lo = 1
  let hi = 3
  if off[3] < off[1]
    let lo = 3
    let hi = 1
  end

  * zero-charge offset, interpolated in the bracketing pair or extrapolated from the nearest one
  if q[lo] * q[2] <= 0
    let zero = off[lo] - q[lo] * (off[2] - off[lo]) / (q[2] - q[lo])
  else
    if q[2] * q[hi] <= 0
      let zero = off[2] - q[2] * (off[hi] - off[2]) / (q[hi] - q[2])
    else
      if q[lo] > 0
        let zero = off[lo] - q[lo] * (off[2] - off[lo]) / (q[2] - q[lo])
      else
        let zero = off[hi] - q[hi] * (off[hi] - off[2]) / (q[hi] - q[2])
      end
    end
  end
  let zero_ps[c] = zero * 1e12
  let gain_up[c] = 1e6 * (q[hi] - q[2]) / (off[hi] - off[2])
  let gain_dn[c] = 1e6 * (q[2] - q[lo]) / (off[2] - off[lo])
  let c = c + 1
end

* overlap of up and dn at the zero-offset cycle
meas tran width_up trig v(up2) val=$&vh rise=1 td=16n targ v(up2) val=$&vh fall=1 td=16n
meas tran width_dn trig v(dn2) val=$&vh rise=1 td=16n targ v(dn2) val=$&vh fall=1 td=16n
let reset_pulse_ps = 1e12 * width_up
if width_dn < width_up
  let reset_pulse_ps = 1e12 * width_dn
end

* tracking charge as magnitudes, negative when the pulse has the wrong sign
* copy 1 sinks at vint = 0.35 V and copy 3 sources at vdd - 0.35 V, each where its device has the
* least headroom; copy 2 sources at vdd/2
let track_down_fc = -track_fc[1]
let track_up_mid_fc = track_fc[2]
let track_up_fc = track_fc[3]

let offset_lo_ps = zero_ps[1]
let offset_mid_ps = zero_ps[2]
let offset_hi_ps = zero_ps[3]
let phase_error_ps = vecmax(abs(zero_ps))
let gain_min_ua = vecmin(gain_up[1,3])
let gain_max_ua = vecmax(gain_up[1,3])
if vecmin(gain_dn[1,3]) < gain_min_ua
  let gain_min_ua = vecmin(gain_dn[1,3])
end
if vecmax(gain_dn[1,3]) > gain_max_ua
  let gain_max_ua = vecmax(gain_dn[1,3])
end
print offset_lo_ps offset_mid_ps offset_hi_ps
print gain_min_ua gain_max_ua
print reset_pulse_ps
print track_up_fc track_down_fc track_up_mid_fc
print phase_error_ps
.endc
.end
