jamclk divider bench

.include ip/divider.sp

* supplies
* Both supplies ramp from zero with uic, because the operating point of the whole chain with
* the kit flip-flops on div does not converge; the ramp also lets the latches pick a state.
vvcc vcc 0 pwl(0 0 0.5n {vcc})
vvdd vdd 0 pwl(0 0 0.5n {vdd})

* bias, with the vtoi and pump inputs as their diode loads
xen en vdd 0 sg13g2_tiehi
xbias en ib_vtoi ib_cp ib_cml ib_ring ib_inj vdd vcc 0 bias
xmvtoi ib_vtoi ib_vtoi 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xmcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

* ring taps
* A CML clock through the 300 ohm of a ring stage load, with edges of a quarter period
* because the ring is near sinusoidal at the top of its range. alter sets the frequency.
vtapp srcp 0 pulse({vcc - 0.3} {vcc} 0 19p 19p 19p 77p)
vtapn srcn 0 pulse({vcc} {vcc - 0.3} 0 19p 19p 19p 77p)
rtapp srcp tapp 300
rtapn srcn tapn 300

* chain under test
xbuf tapp tapn ckp ckn ib_cml vcc 0 cmlbuf
xdiv ckp ckn n0 n1 n2 n3 n4 n5 divp divn ib_cml vdd vcc 0 divider
xconv divp divn div ib_cml vdd vcc 0 cml2cmos
xquarter div rst_n div4 vdd 0 div4

* detector input, one kit flip-flop clock standing in for the pfd until it exists
xpfd pq pqn div pqn rst_n vdd 0 sg13g2_dfrbp_1

vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})

* div4 alone at 700 MHz, which is 1.2 times the fast-corner top over N = 16, measured in the
* first N = 63 run, the longest
vsrc4 src4 0 pulse(0 {vdd} 1.2n 100p 100p 614p 1428p)
rsrc4 src4 in4 50
xalone in4 rst_n out4 vdd 0 div4
xload4 load4 out4 vdd 0 sg13g2_inv_1

* code bits
* Each bit is tied to the shared tiehi or tielo through a 1 ohm and a 1 Gohm selector that
* alter swaps between runs, as in the dcdl bench.
xhi hi vdd 0 sg13g2_tiehi
xlo lo vdd 0 sg13g2_tielo
rhi0 n0 hi 1g
rlo0 n0 lo 1
rhi1 n1 hi 1g
rlo1 n1 lo 1
rhi2 n2 hi 1g
rlo2 n2 lo 1
rhi3 n3 hi 1g
rlo3 n3 lo 1
rhi4 n4 hi 1g
rlo4 n4 lo 1
rhi5 n5 hi 1g
rlo5 n5 lo 1

.options klu

.control
* coarse search
* The source steps down 13, 10, 8, 6.5 and 5 GHz, and f_max is the highest of these that
* counts right at N = 16, 63 and 32, so the resolution is the step to the next higher
* frequency. N = 16 runs first as the shortest, then N = 63, which alone exercises the
* swallow paths. A run lasts 4 ns plus 3N + 8 input periods, because the first 2 ns hold the
* ramp, the reset and a glitch on div and the first right edge comes near 4 ns. It passes
* when the two output periods between the first three rising edges of div after 2 ns are
* both N input periods within half a period.
* tstep is a sixteenth of the period because the check is a count, not a frequency.
let f_max_ghz = 0
let conv_rise_ps = 0
let conv_fall_ps = 0
let div4_ratio = 0
let missed = 0
let first = 1
let found = 0
let pulse = @vtapp[pulse]
foreach freq 13e9 10e9 8e9 6.5e9 5e9
  if found = 0
    let period = 1/$freq
    let pulse[3] = period/4
    let pulse[4] = period/4
    let pulse[5] = period/4
    let pulse[6] = period
    alter @vtapp[pulse] = pulse
    let other = pulse
    let other[0] = pulse[1]
    let other[1] = pulse[0]
    alter @vtapn[pulse] = other
    let counted = 1
    foreach count 16 63 32
      if counted = 1
        let bit = 0
        while bit lt 6
          let level = floor($count/2^bit) - 2*floor($count/2^(bit+1))
          let hiside = 1 + (1 - level)*1e9
          let loside = 1 + level*1e9
          alter rhi$&bit = $&hiside
          alter rlo$&bit = $&loside
          let bit = bit + 1
        end
        let step = period/16
        let stop = (3*$count + 8)*period + 4n
        tran $&step $&stop uic
        let r1 = 0
        let r2 = 0
        let r3 = 0
        meas tran r1 when v(div)=0.6 rise=1 td=2n
        meas tran r2 when v(div)=0.6 rise=2 td=2n
        meas tran r3 when v(div)=0.6 rise=3 td=2n
        let ratio1 = (r2 - r1)/period
        let ratio2 = (r3 - r2)/period
        echo "f $freq N $count periods $&ratio1 $&ratio2"
        let right = (r3 gt 0) and (abs(ratio1 - $count) lt 0.5) and (abs(ratio2 - $count) lt 0.5)
        let const.counted = right
        let const.measured = 0
        if right
          let vd = v(divp) - v(divn)
          let before = r2 - 1n
          let xr = 0
          let xf = 0
          let yf = 0
          meas tran xr when vd=0 rise=1 td=$&before
          meas tran xf when vd=0 fall=1 td=$&r2
          meas tran yf when v(div)=0.6 fall=1 td=$&xf
          if (xr gt 0) and (xf gt 0) and (yf gt 0)
            let const.conv_rise_ps = 1e12*(r2 - xr)
            let const.conv_fall_ps = 1e12*(yf - xf)
          else
            let const.missed = const.missed + 1
          end
        end
        if ($count = 63) and (first = 1)
          let q1 = 0
          let q2 = 0
          meas tran q1 when v(out4)=0.6 rise=1 td=2n
          meas tran q2 when v(out4)=0.6 rise=2 td=2n
          if q2 gt q1
            let const.div4_ratio = (q2 - q1)/1.428n
          end
          let const.first = 0
        end
        setplot const
        destroy all
      end
    end
    if counted = 1
      let f_max_ghz = $freq/1e9
      let found = 1
    end
  end
end

* figures
let conv_delay_ps = conv_rise_ps
if conv_fall_ps gt conv_rise_ps
  let conv_delay_ps = conv_fall_ps
end
if missed gt 0
  echo "divider bench: $&missed converter edges missed"
  let conv_delay_ps = 1e6
end
echo "f_max_ghz = $&f_max_ghz"
echo "conv_delay_ps = $&conv_delay_ps"
echo "conv_rise_ps = $&conv_rise_ps"
echo "conv_fall_ps = $&conv_fall_ps"
echo "div4_ratio = $&div4_ratio"
.endc

.end
