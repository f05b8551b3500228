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

* reference edge into the pulser
* The delay line ends in an inv_1 that drives dly, and this stand-in keeps that
* stage. The idle delay line, refbuf and the pfd flops took 60% of every time
* step, which the 8 ns pulse spacing cannot afford.
vsrc src 0 pulse(0 {vdd} 100n 100p 100p 4n 8n)
rsrc src ref_in 50
xr1 refn ref_in vdd vss sg13g2_inv_2
xr2 dly refn vdd vss sg13g2_inv_1
cw1 dly 0 2f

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
.options klu
.save v(ringp) v(ringn) v(vdd) i(vccr) i(vddr) v(xring.pulse) v(xring.si)
.save v(xring.ci) v(xring.ei) v(xring.op1) v(xring.on1) v(xring.cin) v(xring.kr) v(xring.ek)

.control
* Everything that outlives a transient lives in these const vectors (see
* doc/notes/ring-bench-control.md). st holds the scalars:
* 0 band, 1 vctrl, 2 f, 3 T0, 4 pulse latency from vsrc, 5 ring crossing before
* the primer, 6 centre, 7 half-range, 8 alpha, 9 pulse width, 10 vdd,
* 11 icc off, 12 idd off, 13 icc on, 14 idd on, 15 vce max, 16 previous f,
* 17 previous vctrl, 18 lv max, 19 alpha_slope, 21 mid-range, 22 gate peak
let st = vector(24)
let th = vector(16)
let pl = vector(16)
let tc = vector(17)
let bk = vector(17)
let cw = vector(12)
let tpl = vector(16)
let xk = vector(9)
let dk = vector(9)
let lock = vector(2)
let walk = vector(2)
let drift = vector(2)
let ftarget = 4e9
let nref = 32
let npulse = 9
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
  * band 22 runs near 5.7 GHz at fast, so the first step limit is 3 ps
  if it = 0
    let tstop = 6e-9
    let tstep = 3e-12
  else
    let tstop = 1.2e-9 + 11/(0.9*ftarget)
    let tstep = 4e-12
  end

  * first two runs end early
  * They only need the tenth rising crossing, which comes by 3.1 ns at slow in band 22 and by
  * 2.4 ns near 4 GHz. Up to its end the shorter run takes the same steps as the full one, so the
  * crossings are the same. A run with fewer than eleven crossings is repeated at full length,
  * and the last run keeps its length because its mean supply currents are reported.
  let tshort = tstop
  if it = 0
    let tshort = 3.8e-9
  end
  if it = 1
    let tshort = 3.0e-9
  end
  tran $&tstep $&tshort 0 $&tstep
  let vd = v(ringp) - v(ringn)
  if tshort < tstop
    let n = length(vd)
    let na = n - 2
    let nb = n - 1
    let below = vd[0,na] lt 0
    let above = vd[1,nb] ge 0
    let rises = below*above
    let nrise = mean(rises)*length(rises)
    if nrise < 11
      destroy all
      tran $&tstep $&tstop 0 $&tstep
      let vd = v(ringp) - v(ringn)
    end
  end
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

* phase response from pulses 8 ns apart at stepped phases
* Every pull moves the ring, so each pulse is placed during the run: the
* transient stops ahead of it, a line through the last twelve ring crossings
* gives the ring's phase, and the source edge is moved to land the pulse 1/16
* of a period later in the ring than the one before. A primer pulse leads the
* sixteen, so each measured pulse follows one 8 ns earlier as in lock.
let t0 = 1/st[2]
let lat = 150e-12
let vddv = st[10]
let ts = 5e-9
let tstop = ts + 17*(8e-9 + t0)
let tstep = t0/50
alter @vsrc[pulse] = [ 0 $&vddv 1 100e-12 100e-12 2e-9 2 ]
stop when time = $&ts
tran $&tstep $&tstop 0 $&tstep
let k = 0
while k < 18
  let vd = v(ringp) - v(ringn)
  let tdw = ts - 12.6*t0
  let j = 0
  while j < 12
    let rj = j + 1
    let cj = -1
    meas tran cj when vd=0 rise=$&rj td=$&tdw
    let cw[j] = cj
    let j = j + 1
  end
  let cm = mean(cw)
  let sxy = 0
  let j = 0
  while j < 12
    let sxy = sxy + (j - 5.5)*(cw[j] - cm)
    let j = j + 1
  end
  let b = sxy/143
  let clast = cm + 5.5*b
  if k = 0
    let st[5] = clast
  else
    let kp = k - 1
    let bk[kp] = b
    let tc[kp] = clast
  end
  * the primer's latency from source edge to the peak at the switch gate sets the later edges
  * The gate may never reach vdd/2, so its width there is read only where it does.
  if k = 1
    let vp = v(xring.pulse)
    let half = st[10]/2
    let tpk = -1
    let gpk = -1
    meas tran tpk max_at vp from=$&tdn
    meas tran gpk max vp from=$&tdn
    let st[22] = gpk
    let tp = -1
    let tq = -1
    meas tran tp when vp=$&half rise=1
    meas tran tq when vp=$&half fall=1
    let st[9] = -1
    if tp > 0
      if tq > tp
        let st[9] = tq - tp
      end
    end
    let lat = tpk - tdn
    let st[4] = lat
  end
  if k < 17
    let want = (k - 1)/16 + 1/32
    if k = 0
      let want = 31/32
    end
    let tpn = clast + want*b
    let tmin = ts + lat + 0.1e-9
    let tpn = tpn + b*(floor((tmin - tpn)/b) + 1)
    let tdn = tpn - lat
    alter @vsrc[pulse] = [ 0 $&vddv $&tdn 100e-12 100e-12 2e-9 2 ]
    if k > 0
      let km = k - 1
      let tpl[km] = tpn
    end
    let ts = tpn + 8e-9 - 0.5*b - lat - 0.1e-9
    stop when time = $&ts
    resume
  end
  let k = k + 1
end
let st[3] = mean(bk)

* pull of a pulse: shift of the next line against this one, whole periods
* removed; phase: pulse time after the last crossing, in periods
let k = 0
while k < 16
  let kn = k + 1
  let bb = (bk[k] + bk[kn])/2
  let dt = tc[kn] - tc[k]
  let n = floor(dt/bb + 0.5)
  let pl[k] = dt - n*bb
  let ph = (tpl[k] - tc[k])/bk[k]
  let th[k] = ph - floor(ph)
  let k = k + 1
end

* centre: mean pull over the ring period, trapezoids between neighbouring
* phases. alpha_slope: largest slope over chords of 0.04 to 0.2 periods, on
* the stable (rising) side.
let t0 = st[3]
let area = 0
let aslope = 0
let ia = 0
while ia < 16
  let dmin = 2
  let jn = ia
  let ja = 0
  while ja < 16
    let d = th[ja] - th[ia]
    if d <= 0
      let d = d + 1
    end
    if ja <> ia
      if d < dmin
        let dmin = d
        let jn = ja
      end
      if d >= 0.04
        if d <= 0.2
          let s = (pl[ja] - pl[ia])/(d*t0)
          if s > aslope
            let aslope = s
          end
        end
      end
    end
    let ja = ja + 1
  end
  let area = area + dmin*(pl[ia] + pl[jn])/2
  let ia = ia + 1
end
let st[6] = area
let st[7] = (vecmax(pl) - vecmin(pl))/2
let st[21] = (vecmax(pl) + vecmin(pl))/2
let st[8] = 2*pi*st[7]/t0
let st[19] = aslope

* largest npn vce and lv voltage in the injection path
let vce = vecmax(v(xring.ci) - v(xring.ei))
let vce2 = vecmax(v(xring.op1) - v(xring.ci))
if vce2 > vce
  let vce = vce2
end
let vce2 = vecmax(v(xring.on1) - v(xring.cin))
if vce2 > vce
  let vce = vce2
end
let vce2 = vecmax(v(xring.kr) - v(xring.ek))
if vce2 > vce
  let vce = vce2
end
let st[15] = vce
let st[18] = vecmax(v(xring.si))
destroy all
delete all

* confirming runs at +-0.25% about 32 f_ref
* Tracking leaves the ring free-running at 32 f_ref, so the range that counts
* runs from zero pull both ways. Each run starts with its first pulse at the
* lock point that the response predicts. Near the edge of the range the slope
* is small and a locked ring settles slowly, so lock is judged by a phase move
* that shrinks over the last three periods, or that stays under the 0.25 ps
* that the crossings resolve.
let side = 0
while side < 2
  let t0 = st[3]
  let tcen = nref*t0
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
  * out of range: start where the pull comes closest
  if xlock < 0
    let dbest = 1
    let ia = 0
    while ia < 16
      if abs(want - pl[ia]) < dbest
        let dbest = abs(want - pl[ia])
        let xlock = th[ia]*t0
      end
      let ia = ia + 1
    end
  end
  let tfirst = st[5] + xlock
  let tfirst = tfirst - t0*floor((tfirst - 4e-9)/t0)
  let td = tfirst - st[4]
  let pw = tr/2
  let vddv = st[10]
  alter @vsrc[pulse] = [ 0 $&vddv $&td 100e-12 100e-12 $&pw $&tr ]
  let tstop = tfirst + (npulse - 1)*tr + t0
  let tstep = t0/50
  tran $&tstep $&tstop 0 $&tstep
  let vd = v(ringp) - v(ringn)
  let tp = tfirst
  let k = 0
  while k < npulse
    let tpk = tp + k*tr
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
  let dk[0] = 0
  let k = 1
  while k < npulse
    let d = xk[k] - xk[0]
    let d = d - t0*floor(d/t0 + 0.5)
    if abs(d) > w
      let w = abs(d)
    end
    let kp = k - 1
    let d = xk[k] - xk[kp]
    let dk[k] = d - t0*floor(d/t0 + 0.5)
    let k = k + 1
  end
  let kl = npulse - 1
  let kp = npulse - 2
  let kq = npulse - 3
  let walk[side] = w
  let drift[side] = abs(dk[kl])
  let lock[side] = 0
  if abs(dk[kl]) < 2e-12
    if abs(dk[kl]) < abs(dk[kp])
      if abs(dk[kp]) < abs(dk[kq])
        let lock[side] = 1
      end
    end
    if abs(dk[kl]) < 0.25e-12
      if abs(dk[kp]) < 0.25e-12
        if abs(dk[kq]) < 0.25e-12
          let lock[side] = 1
        end
      end
    end
  end
  if side = 0
    let st[13] = -mean(i(vccr))
    let st[14] = -mean(i(vddr))
  end
  let k = 0
  while k < npulse
    let xkk = 1e12*xk[k]
    let dkk = 1e12*dk[k]
    echo "side $&side pulse $&k phase_ps $&xkk move_ps $&dkk"
    let k = k + 1
  end
  destroy all
  let side = side + 1
end

* figures
* the range is the shorter reach of the pull from zero
let tref = nref*st[3]
let pull_max_ps = 1e12*vecmax(pl)
let pull_min_ps = 1e12*vecmin(pl)
let reach = vecmax(pl)
if -vecmin(pl) < reach
  let reach = -vecmin(pl)
end
if reach < 0
  let reach = 0
end
let range_pct = 100*reach/tref
let peak_pull_ps = 1e12*st[7]
let gate_peak_v = st[22]
let locked = lock[0]*lock[1]
let alpha = st[8]
let alpha_slope = st[19]
let pulse_width_ps = 1e12*st[9]
let band = st[0]
let vctrl_v = st[1]
let f_free_ghz = 1e-9/st[3]
let centre_ps = 1e12*st[6]
let mid_ps = 1e12*st[21]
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
echo "pull_max_ps = $&pull_max_ps"
echo "pull_min_ps = $&pull_min_ps"
echo "gate_peak_v = $&gate_peak_v"
echo "centre_ps = $&centre_ps"
echo "mid_ps = $&mid_ps"
echo "alpha = $&alpha"
echo "alpha_slope = $&alpha_slope"
if st[9] > 0
  echo "pulse_width_ps = $&pulse_width_ps"
else
  echo "the switch gate never crossed vdd/2, so pulse_width_ps is not printed"
end
echo "band = $&band"
echo "vctrl_v = $&vctrl_v"
echo "f_free_ghz = $&f_free_ghz"
echo "lock_plus = $&lock_plus"
echo "lock_minus = $&lock_minus"
echo "locked = $&locked"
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
  let bkk = 1e12*bk[k]
  echo "phase $&thk pull_ps $&plk period_ps $&bkk"
  let k = k + 1
end
rusage all
.endc
.end
