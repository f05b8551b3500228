* ring bench: ilro bands over the control range, with vtoi, spine and bias
.csparam vlow=0.35
.csparam vhigh={vdd-0.35}

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vvss vss 0 0

* bias and its enable
xen en vdd vss sg13g2_tiehi
xbias en ib_vtoi ib_cp ib_cml ib_ring ib_inj vdd vcc vss bias
* the pump input that terminates ib_cp
xmcp ib_cp ib_cp vss vss sg13_lv_nmos w=1u l=1u ng=1 m=5

* control voltage from the loop filter side
vvc vcs 0 0.35
rvc vcs vctrl 1k
xvtoi vctrl ib_vtoi ib_ring tsw tcc vdd vcc vss vtoi

* band code from tie cells; the loop below picks the cell for each bit
xhi hi vdd vss sg13g2_tiehi
xlo lo vdd vss sg13g2_tielo
rbh0 hi band0 1e12
rbl0 lo band0 1
rbh1 hi band1 1e12
rbl1 lo band1 1
rbh2 hi band2 1e12
rbl2 lo band2 1
rbh3 hi band3 1e12
rbl3 lo band3 1
rbh4 hi band4 1e12
rbl4 lo band4 1

* injection off
xdly dly vdd vss sg13g2_tielo
xinj inj_en vdd vss sg13g2_tielo

xring tsw tcc band0 band1 band2 band3 band4 dly inj_en ib_inj ringp ringn tapp tapn vdd vcc vss ilro
xspine ringp ringn clkp clkn ib_cml vcc vss spine

* spine load, each side a pi of 100 fF, 50 ohm, 100 fF, then a copy of the spine buffer input
cs1 clkp 0 100f
rs1 clkp sp 50
cs2 sp 0 100f
cs3 clkn 0 100f
rs3 clkn sn 50
cs4 sn 0 100f
xrs5 vcc sbn vss rsil w=2e-6 l=34e-6
xrs6 vcc sbp vss rsil w=2e-6 l=34e-6
xqs5 sbn sp sbe vss npn13G2 Nx=2 m=2
xqs6 sbp sn sbe vss npn13G2 Nx=2 m=2
xqs7 sbe ib_cml sbu vss npn13G2 Nx=1 m=24
xrs7 sbu vss vss rppd w=1e-6 l=3.62e-6 m=24

* taps into the divider's input buffer
xcmlbuf tapp tapn ckp ckn ib_cml vcc vss cmlbuf
cwk1 ckp 0 20f
cwk2 ckn 0 20f

* start-up kick
ikick ringp 0 pulse(0 0.3m 20p 10p 10p 50p)

.option method=trap
.options klu

* stored vectors
.save v(ringp) v(ringn) v(clkp) v(clkn) v(vcc) v(tsw) v(tcc) v(xring.ci)
.save v(xring.ec1) v(xring.ef1) v(xring.ei) v(xring.ek) v(xring.es1) v(xring.et1) v(xring.kb) v(xring.kr)
.save v(xring.on1) v(xring.op1) v(xring.tc1) v(xring.ts1) v(xspine.kb) v(xspine.ke) v(xspine.kr) v(xspine.se)
.save v(xspine.te) v(xspine.ue) v(xvtoi.pa) v(xvtoi.pc) v(xvtoi.qe) v(xvtoi.qt) v(xvtoi.xa) v(xvtoi.xb)

.control
* Bands measured: 0 and 31 for the range, and both sides of the joins where the
* fine step is largest against the load, at the first code of each segment of
* eight (6/7, 14/15, 22/23, 30/31). Within a segment the fine unit is fixed while
* the load grows, so the step falls from 5.5% there to 4% at a segment change.
let bands = vector(9)
let bands[0] = 0
let bands[1] = 6
let bands[2] = 7
let bands[3] = 14
let bands[4] = 15
let bands[5] = 22
let bands[6] = 23
let bands[7] = 30
let bands[8] = 31
let nb = length(bands)
let flo = vector(nb)
let fhi = vector(nb)
let swing = vector(nb)
let fg = vector(2)
let worst = vector(2)
let worst[1] = -1

* frequency probe, band 0 at the low end
* Its 10 ps step is a fiftieth of a 2 GHz period, which band 0 stays under at every corner.
tran 10p 10n 0 10p
let vd = v(ringp) - v(ringn)
meas tran ta when vd=0 rise=3
meas tran tb when vd=0 rise=6
let fg[0] = 1.05*3/(tb - ta)
destroy all

let j = 0
while j < nb
  let code = bands[j]
  let bit = 0
  let bit = floor(code/1) - 2*floor(code/2)
  if bit = 1
    alter rbh0 = 1
    alter rbl0 = 1e12
  else
    alter rbh0 = 1e12
    alter rbl0 = 1
  end
  let bit = floor(code/2) - 2*floor(code/4)
  if bit = 1
    alter rbh1 = 1
    alter rbl1 = 1e12
  else
    alter rbh1 = 1e12
    alter rbl1 = 1
  end
  let bit = floor(code/4) - 2*floor(code/8)
  if bit = 1
    alter rbh2 = 1
    alter rbl2 = 1e12
  else
    alter rbh2 = 1e12
    alter rbl2 = 1
  end
  let bit = floor(code/8) - 2*floor(code/16)
  if bit = 1
    alter rbh3 = 1
    alter rbl3 = 1e12
  else
    alter rbh3 = 1e12
    alter rbl3 = 1
  end
  let bit = floor(code/16) - 2*floor(code/32)
  if bit = 1
    alter rbh4 = 1
    alter rbl4 = 1e12
  else
    alter rbh4 = 1e12
    alter rbl4 = 1
  end
  let side = 0
  while side < 2

    * step and length from an upper and a lower guess of the frequency
    * The largest step must stay under a fiftieth of the period, because with longer steps
    * Newton on the npn13G2 self-heating nodes diverges near the edges and the run stops with
    * a NaN in the temperature limiting. The high end runs 1.51 to 1.63 times the low end over
    * the corners, so the run covers at least ten periods of the high end.
    if side = 0
      alter vvc dc = $&vlow
      let fg[1] = fg[0]
    else
      alter vvc dc = $&vhigh
      let fg[0] = flo[j]*1.7
      let fg[1] = flo[j]*1.45
    end
    let tstop = 10/fg[1]

    * one run, and a second one if the ring came out faster than the step allows
    let pass = 0
    while pass < 2
      let tstep = 1/(50*fg[0])
      tran $&tstep $&tstop 0 $&tstep
      let vd = v(ringp) - v(ringn)
      meas tran ta when vd=0 rise=3
      meas tran tb when vd=0 rise=8
      let fm = 5/(tb - ta)
      let step_ps = 1e12*tstep
      let fm_ghz = fm/1e9
      echo "band $&code side $&side step $&step_ps ps at $&fm_ghz GHz"
      if (fm > fg[0]) and (pass = 0)
        let fg[0] = 1.05*fm
        destroy all
        let pass = 1
      else
        let pass = 2
      end
    end
    meas tran vmax max v(ringp) from=$&ta
    meas tran vmin min v(ringp) from=$&ta
    let vce = vecmax(v(xring.ts1) - v(xring.et1))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(xring.tc1) - v(xring.ef1))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(xring.es1) - v(xring.ts1))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(xring.ec1) - v(xring.tc1))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(xring.on1) - v(xring.es1))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(xring.op1) - v(xring.es1))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(xring.on1) - v(xring.ec1))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(xring.op1) - v(xring.ec1))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(xring.ci) - v(xring.ei))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(xring.ec1) - v(xring.ci))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(xring.kr) - v(xring.ek))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(vcc) - v(xring.kb))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(xvtoi.pa) - v(xvtoi.qt))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(xvtoi.pc) - v(xvtoi.qt))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(xvtoi.qt) - v(xvtoi.qe))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(vcc) - v(xvtoi.xa))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(clkn) - v(xspine.se))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(clkp) - v(xspine.se))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(xspine.se) - v(xspine.te))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(xspine.te) - v(xspine.ue))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vce = vecmax(v(xspine.kr) - v(xspine.ke))
    if vce > worst[0]
      let worst[0] = vce
    end
    let vbc = vecmax(v(ringp) - v(xring.op1))
    if vbc > worst[1]
      let worst[1] = vbc
    end
    let vbc = vecmax(v(ringn) - v(xring.on1))
    if vbc > worst[1]
      let worst[1] = vbc
    end
    let vbc = vecmax(v(xring.op1) - v(xring.on1))
    if vbc > worst[1]
      let worst[1] = vbc
    end
    let vbc = vecmax(v(xring.kb) - v(xring.es1))
    if vbc > worst[1]
      let worst[1] = vbc
    end
    let vbc = vecmax(v(tsw) - v(xring.ts1))
    if vbc > worst[1]
      let worst[1] = vbc
    end
    let vbc = vecmax(v(tcc) - v(xring.tc1))
    if vbc > worst[1]
      let worst[1] = vbc
    end
    let vbc = vecmax(v(xring.kb) - v(xring.ec1))
    if vbc > worst[1]
      let worst[1] = vbc
    end
    let vbc = vecmax(v(xvtoi.xa) - v(xvtoi.pa))
    if vbc > worst[1]
      let worst[1] = vbc
    end
    let vbc = vecmax(v(xvtoi.xb) - v(xvtoi.pc))
    if vbc > worst[1]
      let worst[1] = vbc
    end
    let vbc = vecmax(v(ringp) - v(clkn))
    if vbc > worst[1]
      let worst[1] = vbc
    end
    let vbc = vecmax(v(xspine.kb) - v(xspine.se))
    if vbc > worst[1]
      let worst[1] = vbc
    end
    if side = 0
      let flo[j] = 5/(tb - ta)
      let swing[j] = vmax - vmin
    else
      let fhi[j] = 5/(tb - ta)
      if vmax - vmin < swing[j]
        let swing[j] = vmax - vmin
      end
    end
    destroy all
    let side = side + 1
  end
  if j < nb - 1
    let fg[0] = flo[j]*1.052^(bands[j+1] - code)*1.05
  end
  let j = j + 1
end

* figures
let f_low_ghz = flo[0]/1e9
let f_high_ghz = fhi[nb-1]/1e9
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
let kspan = vhigh - vlow
let kmin = 100
let kmax = 0
let overlap_min_pct = 100
let j = 0
while j < nb
  let code = bands[j]
  let k = ln(fhi[j]/flo[j])/kspan
  if k < kmin
    let kmin = k
  end
  if k > kmax
    let kmax = k
  end
  let flo_ghz = flo[j]/1e9
  let fhi_ghz = fhi[j]/1e9
  echo "f_low_ghz_band$&code = $&flo_ghz"
  echo "f_high_ghz_band$&code = $&fhi_ghz"
  echo "k_per_v_band$&code = $&k"
  if j < nb - 1
    if bands[j+1] = code + 1
      let overlap = 100*(fhi[j]/flo[j+1] - 1)
      if overlap < overlap_min_pct
        let overlap_min_pct = overlap
      end
      echo "overlap_pct_band$&code = $&overlap"
    end
  end
  let j = j + 1
end
let k_ratio = kmax/kmin
let swing_mv = 1000*vecmin(swing)
echo "overlap_min_pct = $&overlap_min_pct"
echo "k_min_per_v = $&kmin"
echo "k_max_per_v = $&kmax"
echo "k_ratio = $&k_ratio"
echo "swing_mv = $&swing_mv"
let vce_max_v = worst[0]
let vbc_max_v = worst[1]
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"
rusage all
.endc
.end
