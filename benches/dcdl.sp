jamclk dcdl bench

* supplies, the line on its own source for its current
vsup vdd 0 {vdd}
vline vline 0 {vdd}

* reference buffer stand-in, inv_1 then inv_4
vsrc src 0 pulse(0 {vdd} 0.2n 100p 100p 3.9n 8n)
rsrc src ref_in 50
xbuf1 refb ref_in vdd 0 sg13g2_inv_1
xbuf2 ref refb vdd 0 sg13g2_inv_4

* forced time points around the expected dly edge, moved by alter before each run
vgrid grid 0 pwl(0 0 1n 0)

xdut ref dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dly vline 0 dcdl

* pulser input, standing in for ilro until it exists
xload1 pin dly vdd 0 sg13g2_inv_2
xload2 pout pin vdd 0 sg13g2_inv_1

* code bits
* Each bit is tied to one shared tiehi or tielo through a 1 ohm and a 1 Gohm selector
* that alter swaps between runs, so one deck steps through all 136 codes with every bit
* still driven by a kit tie cell; 136 lines in parallel would put some 20000 devices into
* every time step, while one line at a time needs about 180.
xhi hi vdd 0 sg13g2_tiehi
xlo lo vdd 0 sg13g2_tielo
rhi0 dc0 hi 1g
rlo0 dc0 lo 1
rhi1 dc1 hi 1g
rlo1 dc1 lo 1
rhi2 dc2 hi 1g
rlo2 dc2 lo 1
rhi3 dc3 hi 1g
rlo3 dc3 lo 1
rhi4 dc4 hi 1g
rlo4 dc4 lo 1
rhi5 dc5 hi 1g
rlo5 dc5 lo 1
rhi6 dc6 hi 1g
rlo6 dc6 lo 1
rhi7 dc7 hi 1g
rlo7 dc7 lo 1
rhi8 dc8 hi 1g
rlo8 dc8 lo 1
rhi9 dc9 hi 1g
rlo9 dc9 lo 1

* line levels with ref low, selects at mid-rail for any code
* The 20-stage chain does not converge from zero without gmin stepping, which costs
* half a second a code; these starting levels let every code's operating point converge directly.
.nodeset v(xdut.refn)={vdd} v(xdut.u0)=0 v(xdut.l1)={vdd} v(xdut.u1)=0 v(xdut.l2)={vdd} v(xdut.u2)=0
+ v(xdut.l3)={vdd} v(xdut.u3)=0 v(xdut.l4)={vdd} v(xdut.u4)=0 v(xdut.l5)={vdd} v(xdut.u5)=0
+ v(xdut.l6)={vdd} v(xdut.u6)=0 v(xdut.l7)={vdd} v(xdut.u7)=0 v(xdut.l8)={vdd} v(xdut.u8)=0
+ v(xdut.l9)={vdd} v(xdut.sel1)={vdd/2} v(xdut.sel2)={vdd/2} v(xdut.sel3)={vdd/2}
+ v(xdut.sel4)={vdd/2} v(xdut.sel5)={vdd/2} v(xdut.sel6)={vdd/2} v(xdut.sel7)={vdd/2}
+ v(xdut.on1)={vdd/2} v(xdut.on2)={vdd/2} v(xdut.on3)={vdd/2} v(xdut.on4)={vdd/2} v(xdut.on5)={vdd/2}
+ v(xdut.on6)={vdd/2} v(xdut.on7)={vdd/2} v(xdut.on_b0)={vdd/2} v(xdut.on_b1)={vdd/2}
+ v(xdut.on_b2)={vdd/2} v(xdut.on_b3)={vdd/2} v(xdut.on_b4)={vdd/2} v(xdut.on_b5)={vdd/2}
+ v(xdut.on_b6)={vdd/2}

* stored vectors
.save v(ref) v(dly) v(vdd) v(vline) v(xdut.refn) v(xdut.u0) v(xdut.u1) v(xdut.u2)
.save v(xdut.u3) v(xdut.u4) v(xdut.u5) v(xdut.u6) v(xdut.u7) v(xdut.u8) v(xdut.l1) v(xdut.l2)
.save v(xdut.l3) v(xdut.l4) v(xdut.l5) v(xdut.l6) v(xdut.l7) v(xdut.l8) v(xdut.l9) v(xdut.l1_0)
.save v(xdut.l2_0) v(xdut.l3_0) v(xdut.l4_0) v(xdut.l5_0) v(xdut.l6_0) v(xdut.l7_0) v(xdut.l8_0) v(xdut.l9_0)
.save v(xdut.l8_1) v(xdut.l8_2) v(xdut.l8_3) v(xdut.l9_1) v(xdut.l9_2) i(vline)

.control
let coarse = vector(128)
let fine = vector(8)
let failed = 0
let tref = 0
let guess = 0
let seen = 0
let miss = 0

* reference edge and code 0 with 5 ps steps
tran 5p 3n 0 5p
let half = 0.5*v(vdd)[0]
meas tran edge when v(ref)=$&half rise=1
meas tran first when v(dly)=$&half rise=1
let const.tref = edge
let const.guess = first
setplot const
destroy all

* one run a code, coarse codes at fine 0, then fine codes at coarse 64
* Each coarse run forces time points every 5 ps within 20 ps of the dly edge, extrapolated
* from the last two codes, and takes 20 ps steps elsewhere, which resolves a coarse step to
* about 0.5 ps at half the cost of 5 ps steps. The eight fine runs take 5 ps steps
* throughout, because their steps are under 2 ps. A crossing outside the window is run again.
let run = 0
let retries = 0
let recentred = 0
let last = guess
let step = 20p
while run lt 136
  if run lt 128
    let code = 8*run
  else
    let code = 8*64 + run - 128
  end
  if run = 128
    let guess = coarse[64] + tref
    let last = guess
    let step = 5p
  end
  let bit = 0
  while bit lt 10
    let level = floor(code/2^bit) - 2*floor(code/2^(bit+1))
    let hiside = 1 + (1 - level)*1e9
    let loside = 1 + level*1e9
    alter rhi$&bit = $&hiside
    alter rlo$&bit = $&loside
    let bit = bit + 1
  end
  let index = vector(18)
  let odd = index - 2*floor(index/2)
  let points = (guess - 20p + 5p*floor(index/2))*(1 - odd)
  alter @vgrid[pwl] = points
  let stop = guess + 150p
  tran $&step $&stop 0 $&step
  let half = 0.5*v(vdd)[0]
  let cross = 0
  meas tran cross when v(dly)=$&half rise=1
  let const.miss = abs(cross - guess) gt 18p
  let const.seen = cross
  setplot const
  destroy all
  if seen = 0
    let failed = failed + 1
    let seen = guess
    let miss = 0
  end
  if miss and (retries lt 3)
    let guess = seen
    let retries = retries + 1
    let recentred = recentred + 1
  else
    if run lt 128
      let coarse[run] = seen - tref
    else
      let fine[run - 128] = seen - tref
    end
    let guess = 2*seen - last
    let last = seen
    let retries = 0
    let run = run + 1
  end
end

* figures
let steps = coarse[1,127] - coarse[0,126]
let step_max_ps = 1e12*vecmax(steps)
let step_min_ps = 1e12*vecmin(steps)
let span_ps = 1e12*(coarse[127] - coarse[0])

* span around code 64, where calibration starts: twice the shorter side
let span64_ps = 2e12*(coarse[127] - coarse[64])
if coarse[64] - coarse[0] < coarse[127] - coarse[64]
  let span64_ps = 2e12*(coarse[64] - coarse[0])
end

let fine_steps = fine[1,7] - fine[0,6]
let fine_step_max_ps = 1e12*vecmax(fine_steps)
let fine_step_min_ps = 1e12*vecmin(fine_steps)
let fine_span_ps = 1e12*(fine[7] - fine[0])
let fine_cover_ps = fine_span_ps - step_max_ps
let delay_min_ps = 1e12*coarse[0]
let delay_max_ps = 1e12*coarse[127]

* falling edge, supply current and largest device voltage over one period, codes 0 and 1023
let fall = vector(2)
let current = vector(2)
let top = 0
let bottom = 0
let pass = 0
while pass lt 2
  let bit = 0
  while bit lt 10
    let hiside = 1 + (1 - pass)*1e9
    let loside = 1 + pass*1e9
    alter rhi$&bit = $&hiside
    alter rlo$&bit = $&loside
    let bit = bit + 1
  end
  tran 20p 8.4n 0 20p
  let half = 0.5*v(vdd)[0]
  let drop = 0
  meas tran drop trig v(ref) val=$&half fall=1 targ v(dly) val=$&half fall=1
  meas tran charge integ i(vline) from=0.25n to=8.25n
  let const.fall[pass] = drop
  let const.current[pass] = -charge/8n
  let const.top = max(const.top, vecmax(v(vline)))
  foreach node xdut.refn xdut.u0 xdut.l1 xdut.l2 xdut.l3 xdut.l4 xdut.l5 xdut.l6 xdut.l7 xdut.l8 xdut.l9 xdut.u1
    let const.top = max(const.top, vecmax(v($node)))
    let const.bottom = min(const.bottom, vecmin(v($node)))
  end
  foreach node xdut.u2 xdut.u3 xdut.u4 xdut.u5 xdut.u6 xdut.u7 xdut.u8 xdut.l1_0 xdut.l2_0 xdut.l3_0 xdut.l4_0 xdut.l5_0
    let const.top = max(const.top, vecmax(v($node)))
    let const.bottom = min(const.bottom, vecmin(v($node)))
  end
  foreach node xdut.l6_0 xdut.l7_0 xdut.l8_0 xdut.l9_0 xdut.l8_1 xdut.l8_2 xdut.l8_3 xdut.l9_1 xdut.l9_2 dly
    let const.top = max(const.top, vecmax(v($node)))
    let const.bottom = min(const.bottom, vecmin(v($node)))
  end
  setplot const
  destroy all
  if fall[pass] = 0
    let failed = failed + 1
  end
  let pass = pass + 1
end
let fall_min_ps = 1e12*fall[0]
let fall_max_ps = 1e12*fall[1]
let supply_min_ua = 1e6*current[0]
let supply_max_ua = 1e6*current[1]
let lv_max_v = top - bottom

* a missed crossing must not pass as a step
if failed gt 0
  echo "dcdl bench: $&failed crossings missed"
  let step_min_ps = -1
  let span_ps = 0
  let span64_ps = 0
end

echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "span_ps = $&span_ps"
echo "span64_ps = $&span64_ps"
echo "fine_step_max_ps = $&fine_step_max_ps"
echo "fine_step_min_ps = $&fine_step_min_ps"
echo "fine_span_ps = $&fine_span_ps"
echo "delay_min_ps = $&delay_min_ps"
echo "delay_max_ps = $&delay_max_ps"
echo "fall_min_ps = $&fall_min_ps"
echo "fall_max_ps = $&fall_max_ps"
echo "supply_min_ua = $&supply_min_ua"
echo "supply_max_ua = $&supply_max_ua"
echo "fine_cover_ps = $&fine_cover_ps"
echo "lv_max_v = $&lv_max_v"
echo "recentred = $&recentred"
rusage all
.endc

.end
