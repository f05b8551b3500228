* injlock bench: ilro injection pull and locking range at 4.0 GHz, N = 32

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vvss vss 0 0
* ilro on its own supplies for its current
vccr vccr 0 {vcc}
vddr vddr 0 {vdd}

* bias and its enable
xen en vdd vss sg13g2_tiehi
xbias en ib_vtoi ib_cp ib_cml ib_ring ib_inj vdd vcc vss bias
* the pump input that terminates ib_cp
xmcp ib_cp ib_cp vss vss sg13_lv_nmos w=1u l=1u ng=1 m=5

* control voltage from the loop filter side
vvc vcs 0 0.6
rvc vcs vctrl 1k
xvtoi vctrl ib_vtoi ib_ring tsw tcc vdd vcc vss vtoi

* codes from tie cells; the control block picks the cell for each band bit and for inj_en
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
reh hi inj_en 1e12
rel lo inj_en 1

* reference through refbuf and the delay line at coarse 64, fine 0
vsrc src 0 pulse(0 {vdd} 3.5n 100p 100p 1n 2.1n)
rsrc src ref_in 50
xrefbuf ref_in ref vdd vss refbuf
xdh dhi vdd vss sg13g2_tiehi
xdl dlo vdd vss sg13g2_tielo
xdcdl ref dlo dlo dlo dlo dlo dlo dlo dlo dlo dhi dly vdd vss dcdl
* the other loads on ref: three flop clocks of the pfd and its wiring
xf1 q1 q1n ref dlo dhi vdd vss sg13g2_dfrbp_1
xf2 q2 q2n ref dlo dhi vdd vss sg13g2_dfrbp_1
xf3 q3 q3n ref dlo dhi vdd vss sg13g2_dfrbp_1
cref ref 0 30f

xring tsw tcc band0 band1 band2 band3 band4 dly inj_en ib_inj ringp ringn tapp tapn vddr vccr vss ilro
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

.control
* Everything that outlives a transient lives in these const vectors (see
* doc/notes/ring-bench-control.md). st holds the scalars:
* 0 band, 1 vctrl, 2 f, 3 T0, 4 pulse delay from vsrc, 5 ring crossing before
* the first pulse, 6 centre of the response, 7 half-range, 8 alpha, 9 pulse
* width, 10 vdd, 11 icc off, 12 idd off, 13 icc on, 14 idd on, 15 vce max,
* 16 previous f, 17 previous vctrl, 18 lv max
let st = vector(20)
let th = vector(16)
let pl = vector(16)
let xk = vector(6)
let lock = vector(2)
let walk = vector(2)
let drift = vector(2)
let ftarget = 4e9
let nref = 32
let st[0] = 22
let st[1] = 0.6
let st[16] = 0

* band and vctrl search with injection off: one band jump from band 22, a
* second band step if needed, then secant steps on vctrl
let it = 0
while it < 3
  let code = st[0]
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
  let vcv = st[1]
  alter vvc dc = $&vcv
  if it = 0
    let tstop = 6e-9
  else
    let tstop = 1.2e-9 + 11/(0.9*ftarget)
  end
  tran 5p $&tstop 0 5p
  let vd = v(ringp) - v(ringn)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=4
  meas tran tb when vd=0 rise=10
  let fm = 6/(tb - ta)
  if tb < 0
    let fm = 1e9
  end
  let st[10] = v(vdd)[0]
  let iccm = -mean(i(vccr))
  let iddm = -mean(i(vddr))
  let st[11] = iccm
  let st[12] = iddm
  let step = ln(ftarget/fm)
  if it < 2
    let jump = floor(step/ln(1.045) + 0.5)
  else
    let jump = 0
  end
  if abs(step) < 0.03
    let jump = 0
  end
  let fprev = st[16]
  let vprev = st[17]
  let st[16] = fm
  let st[17] = st[1]
  let st[2] = fm
  if jump = 0
    let kfit = 0.9
    if fprev > 0
      if abs(vcv - vprev) > 1e-4
        let kfit = ln(fm/fprev)/(vcv - vprev)
      end
    end
    if kfit < 0.3
      let kfit = 0.3
    end
    let vnew = vcv + step/kfit
    if vnew < 0.35
      let vnew = 0.35
    end
    if vnew > st[10] - 0.35
      let vnew = st[10] - 0.35
    end
    let st[1] = vnew
  else
    let nb = st[0] + jump
    if nb < 0
      let nb = 0
    end
    if nb > 31
      let nb = 31
    end
    let st[0] = nb
    let st[1] = 0.6
    let st[16] = 0
  end
  destroy all
  let it = it + 1
end
let vcv = st[1]
alter vvc dc = $&vcv
alter reh = 1
alter rel = 1e12

* phase response: pulses every 8.37 free-running periods, so the 16 pulses
* land at stepped phases across the ring period. Pulses this close add to one
* another and overstate the pull at 125 MHz (doc/notes/injection-bench.md).
let tguess = 1/st[2]
let tr = 8.37*tguess
let pw = tr/2 - 100e-12
let vddv = st[10]
alter @vsrc[pulse] = [ 0 $&vddv 3.5e-9 100e-12 100e-12 $&pw $&tr ]
let tstop = 6.5e-9 + 15*tr + 8*tguess
let tstep = tguess/40
tran $&tstep $&tstop 0 $&tstep
let vd = v(ringp) - v(ringn)
let vp = v(xring.pulse)
let half = st[10]/2
let tp = -1
let tq = -1
meas tran tp when vp=$&half rise=1
meas tran tq when vp=$&half fall=1
let st[9] = tq - tp
let st[4] = tp - 3.5e-9
* free-running period from 1.5 ns to the first pulse
let c0 = -1
meas tran c0 when vd=0 rise=1 td=2e-9
let nfree = floor((tp - c0)/tguess - 0.5)
let cn = -1
meas tran cn when vd=0 rise=$&nfree td=2e-9
let t0 = (cn - c0)/(nfree - 1)
let st[3] = t0
let st[5] = cn
let k = 0
while k < 16
  let rk = k + 1
  let tpk = -1
  meas tran tpk when vp=$&half rise=$&rk
  let tdb = tpk - 5.5*t0
  let b1 = -1
  let b5 = -1
  meas tran b1 when vd=0 rise=1 td=$&tdb
  meas tran b5 when vd=0 rise=5 td=$&tdb
  let tb = (b5 - b1)/4
  let tda = tpk + 3*t0
  let shift = 0
  let ja = 1
  while ja < 5
    let aj = -1
    meas tran aj when vd=0 rise=$&ja td=$&tda
    let n = floor((aj - b5)/tb + 0.5)
    let shift = shift + (aj - b5 - n*tb)/4
    let ja = ja + 1
  end
  let ph = (tpk - b5)/tb
  let th[k] = ph - floor(ph)
  let pl[k] = shift
  let k = k + 1
end
let st[6] = (vecmax(pl) + vecmin(pl))/2
let st[7] = (vecmax(pl) - vecmin(pl))/2
* alpha is the largest slope of the response over chords of 0.04 to 0.2
* ring periods; a positive slope is the stable side
let alpha = 0
let ia = 0
while ia < 16
  let ja = 0
  while ja < 16
    let d = th[ja] - th[ia]
    if d < 0
      let d = d + 1
    end
    if d >= 0.04
      if d <= 0.2
        let s = (pl[ja] - pl[ia])/(d*t0)
        if s > alpha
          let alpha = s
        end
      end
    end
    let ja = ja + 1
  end
  let ia = ia + 1
end
let st[8] = alpha
* largest npn vce and lv voltage in the injection path
let vce = vecmax(v(xring.ci) - v(xring.ei))
let vce2 = vecmax(v(xring.ec1) - v(xring.ci))
if vce2 > vce
  let vce = vce2
end
let st[15] = vce
let st[18] = vecmax(v(xring.si))
destroy all

* confirming runs at +-0.25% about the centre of the response. Each starts
* with its first pulse at the lock point that the response predicts, so a
* locked ring holds its phase and an unlocked one walks 20 ps a period.
let side = 0
while side < 2
  let t0 = st[3]
  let tcen = nref*t0 + st[6]
  if side = 0
    let tr = tcen/1.0025
  else
    let tr = tcen/0.9975
  end
  let want = tr - nref*t0
  * lock point: the rising chord of the response that passes through want
  let xlock = -1
  let best = 0
  let ia = 0
  while ia < 16
    let ja = 0
    while ja < 16
      let d = th[ja] - th[ia]
      if d < 0
        let d = d + 1
      end
      if d >= 0.04
        if d <= 0.2
          let s = (pl[ja] - pl[ia])/(d*t0)
          if s > best
            if (want - pl[ia])*(want - pl[ja]) <= 0
              let best = s
              let xlock = th[ia]*t0 + (want - pl[ia])/s
            end
          end
        end
      end
      let ja = ja + 1
    end
    let ia = ia + 1
  end
  if xlock < 0
    let xlock = th[0]*t0
  end
  let tfirst = st[5] + xlock
  let tfirst = tfirst - t0*floor((tfirst - 3.2e-9)/t0)
  let td = tfirst - st[4]
  if td < 2e-10
    let td = td + t0*(floor((2e-10 - td)/t0) + 1)
  end
  let pw = tr/2
  let vddv = st[10]
  alter @vsrc[pulse] = [ 0 $&vddv $&td 100e-12 100e-12 $&pw $&tr ]
  let tstop = td + st[4] + 3*tr + 2*t0
  let tstep = t0/40
  tran $&tstep $&tstop 0 $&tstep
  let vd = v(ringp) - v(ringn)
  let vp = v(xring.pulse)
  let half = st[10]/2
  let k = 0
  while k < 4
    let rk = k + 1
    let tpk = -1
    meas tran tpk when vp=$&half rise=$&rk
    let tdc = tpk - t0
    let ck = -1
    meas tran ck when vd=0 rise=1 td=$&tdc
    if ck > tpk
      let ck = ck - t0
    end
    let xk[k] = tpk - ck
    let k = k + 1
  end
  let w = 0
  let k = 1
  while k < 4
    let d = xk[k] - xk[0]
    let d = d - t0*floor(d/t0 + 0.5)
    if abs(d) > w
      let w = abs(d)
    end
    let k = k + 1
  end
  let d = xk[3] - xk[2]
  let d = d - t0*floor(d/t0 + 0.5)
  let walk[side] = w
  let drift[side] = abs(d)
  if abs(d) < 2e-12
    let lock[side] = 1
  else
    let lock[side] = 0
  end
  if side = 0
    let st[13] = -mean(i(vccr))
    let st[14] = -mean(i(vddr))
  end
  destroy all
  let side = side + 1
end

* figures
let tref = nref*st[3] + st[6]
let peak_pull_ps = 1e12*st[7]
let range_pct = 100*st[7]/tref
let alpha = st[8]
let pulse_width_ps = 1e12*st[9]
let band = st[0]
let vctrl_v = st[1]
let f_free_ghz = 1e-9/st[3]
let centre_ps = 1e12*st[6]
let lock_plus = lock[0]
let lock_minus = lock[1]
let walk_plus_ps = 1e12*walk[0]
let walk_minus_ps = 1e12*walk[1]
let drift_plus_ps = 1e12*drift[0]
let drift_minus_ps = 1e12*drift[1]
let icc_added_ua = 1e6*(st[13] - st[11])
let idd_added_ua = 1e6*(st[14] - st[12])
let vce_max_v = st[15]
let lv_max_v = st[18]
echo "range_pct = $&range_pct"
echo "peak_pull_ps = $&peak_pull_ps"
echo "alpha = $&alpha"
echo "pulse_width_ps = $&pulse_width_ps"
echo "centre_ps = $&centre_ps"
echo "band = $&band"
echo "vctrl_v = $&vctrl_v"
echo "f_free_ghz = $&f_free_ghz"
echo "lock_plus = $&lock_plus"
echo "lock_minus = $&lock_minus"
echo "walk_plus_ps = $&walk_plus_ps"
echo "walk_minus_ps = $&walk_minus_ps"
echo "drift_plus_ps = $&drift_plus_ps"
echo "drift_minus_ps = $&drift_minus_ps"
echo "icc_added_ua = $&icc_added_ua"
echo "idd_added_ua = $&idd_added_ua"
echo "vce_max_v = $&vce_max_v"
echo "lv_max_v = $&lv_max_v"
let k = 0
while k < 16
  let thk = th[k]
  let plk = 1e12*pl[k]
  echo "phase $&thk pull_ps $&plk"
  let k = k + 1
end
.endc
.end
