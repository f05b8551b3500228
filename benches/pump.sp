pump static phase error

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vvss vss 0 0
xhigh high vdd vss sg13g2_tiehi
xlow low vdd vss sg13g2_tielo

* clocks at 125 MHz with 100 ps edges
* div runs one warm-up cycle, then one cycle at each offset. Its source lags by 53 ps so that the offsets,
* which are measured at the pfd pins, centre on zero
vref src_ref 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
vdiv src_div 0 pwl(
+ 0 0 1.0530n 0 1.1530n {vdd} 5.0530n {vdd}
+ 5.1530n 0 8.9930n 0 9.0930n {vdd} 12.9930n {vdd}
+ 13.0930n 0 17.0330n 0 17.1330n {vdd} 21.0330n {vdd}
+ 21.1330n 0 25.0730n 0 25.1730n {vdd} 29.0730n {vdd}
+ 29.1730n 0 33.1130n 0 33.2130n {vdd} 37.1130n {vdd}
+ 37.2130n 0)
* one copy for each held vctrl, which the filter capacitors hold within a few millivolts
* xdivbuf stands for the output stage of cml2cmos, xvtoiload for the vtoi input, and the inverters for the logic inputs

* vctrl held at 0.35
rref1 src_ref ref_in1 50
rdiv1 src_div div_in1 50
xrefbuf1 ref_in1 ref1 vdd vss refbuf
xdivbuf1 div1 div_in1 vdd vss sg13g2_buf_2
xen1 en1 vdd vss sg13g2_tiehi
xbias1 en1 ib_vtoi1 ib_cp1 ib_cml1 ib_ring1 ib_inj1 vdd vcc vss bias
xvtoiload1 ib_vtoi1 ib_vtoi1 vss vss sg13_lv_nmos w=2u l=1u
xpfd1 ref1 div1 low high up1 dn1 tup1 tdn1 early1 inwin1 vdd vss pfd
xpump1 up1 dn1 tup1 tdn1 low low ib_cp1 out1 vint1 vlo1 vhi1 vdd vss pump
vsense1 out1 vctrl1 0
xfilter1 vctrl1 vint1 vss filter
xloade1 early_l1 early1 vdd vss sg13g2_inv_1
xloadw1 inwin_l1 inwin1 vdd vss sg13g2_inv_1
xloadl1 vlo_l1 vlo1 vdd vss sg13g2_inv_1
xloadh1 vhi_l1 vhi1 vdd vss sg13g2_inv_1
.ic v(vctrl1)=0.35 v(vint1)=0.35 v(out1)=0.35

* vctrl held at vdd/2
rref2 src_ref ref_in2 50
rdiv2 src_div div_in2 50
xrefbuf2 ref_in2 ref2 vdd vss refbuf
xdivbuf2 div2 div_in2 vdd vss sg13g2_buf_2
xen2 en2 vdd vss sg13g2_tiehi
xbias2 en2 ib_vtoi2 ib_cp2 ib_cml2 ib_ring2 ib_inj2 vdd vcc vss bias
xvtoiload2 ib_vtoi2 ib_vtoi2 vss vss sg13_lv_nmos w=2u l=1u
xpfd2 ref2 div2 low high up2 dn2 tup2 tdn2 early2 inwin2 vdd vss pfd
xpump2 up2 dn2 tup2 tdn2 low low ib_cp2 out2 vint2 vlo2 vhi2 vdd vss pump
vsense2 out2 vctrl2 0
xfilter2 vctrl2 vint2 vss filter
xloade2 early_l2 early2 vdd vss sg13g2_inv_1
xloadw2 inwin_l2 inwin2 vdd vss sg13g2_inv_1
xloadl2 vlo_l2 vlo2 vdd vss sg13g2_inv_1
xloadh2 vhi_l2 vhi2 vdd vss sg13g2_inv_1
.ic v(vctrl2)={vdd/2} v(vint2)={vdd/2} v(out2)={vdd/2}

* vctrl held at vdd-0.35
rref3 src_ref ref_in3 50
rdiv3 src_div div_in3 50
xrefbuf3 ref_in3 ref3 vdd vss refbuf
xdivbuf3 div3 div_in3 vdd vss sg13g2_buf_2
xen3 en3 vdd vss sg13g2_tiehi
xbias3 en3 ib_vtoi3 ib_cp3 ib_cml3 ib_ring3 ib_inj3 vdd vcc vss bias
xvtoiload3 ib_vtoi3 ib_vtoi3 vss vss sg13_lv_nmos w=2u l=1u
xpfd3 ref3 div3 low high up3 dn3 tup3 tdn3 early3 inwin3 vdd vss pfd
xpump3 up3 dn3 tup3 tdn3 low low ib_cp3 out3 vint3 vlo3 vhi3 vdd vss pump
vsense3 out3 vctrl3 0
xfilter3 vctrl3 vint3 vss filter
xloade3 early_l3 early3 vdd vss sg13g2_inv_1
xloadw3 inwin_l3 inwin3 vdd vss sg13g2_inv_1
xloadl3 vlo_l3 vlo3 vdd vss sg13g2_inv_1
xloadh3 vhi_l3 vhi3 vdd vss sg13g2_inv_1
.ic v(vctrl3)={vdd-0.35} v(vint3)={vdd-0.35} v(out3)={vdd-0.35}

.control
tran 20p 40n 0 20p
let vh = v(vdd)[0] / 2
let first = 1
let last = 4
let zero_ps = vector(4)
let gain_up = vector(4)
let gain_dn = vector(4)
let c = 1
while c <= 3
  let off = vector(last + 1)
  let q = vector(last + 1)

  * charge into vctrl and offset of each cycle
  let k = first
  while k <= last
    let t1 = k * 8.0e-9
    let t2 = t1 + 8.0e-9
    let n = k + 1
    meas tran qk integ i(vsense$&c) from=$&t1 to=$&t2
    meas tran tr when v(ref$&c)=$&vh rise=$&n
    meas tran td when v(div$&c)=$&vh rise=$&n
    let q[k] = qk
    let off[k] = td - tr
    let k = k + 1
  end

  * zero-charge offset, interpolated between the bracketing pair or extrapolated from the nearest one
  let zero = 0
  let found = 0
  let k = first
  while k < last
    if found = 0
      if q[k] * q[k + 1] <= 0
        let zero = off[k] - q[k] * (off[k + 1] - off[k]) / (q[k + 1] - q[k])
        let found = 1
      end
    end
    let k = k + 1
  end
  if found = 0
    if q[first] > 0
      let zero = off[first] - q[first] * (off[first + 1] - off[first]) / (q[first + 1] - q[first])
    else
      let zero = off[last] - q[last] * (off[last] - off[last - 1]) / (q[last] - q[last - 1])
    end
  end
  let zero_ps[c] = zero * 1e12
  let gain_up[c] = 1e6 * (q[last] - q[last - 1]) / (off[last] - off[last - 1])
  let gain_dn[c] = 1e6 * (q[first + 1] - q[first]) / (off[first + 1] - off[first])
  let c = c + 1
end

* overlap of up and dn at the -20 ps cycle
meas tran width_up trig v(up2) val=$&vh rise=1 td=16n targ v(up2) val=$&vh fall=1 td=16n
meas tran width_dn trig v(dn2) val=$&vh rise=1 td=16n targ v(dn2) val=$&vh fall=1 td=16n
let reset_pulse_ps = 1e12 * width_up
if width_dn < width_up
  let reset_pulse_ps = 1e12 * width_dn
end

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
print phase_error_ps
.endc
.end
