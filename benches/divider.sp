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
* The clock starts at 12 ns, while ib_cml rises, and the count at 17 ns, once ib_cml is within
* 2% of its final value at every corner (13 to 17 ns in the bias bench).
vtapp srcp 0 pulse({vcc - 0.3} {vcc} 12n 50p 50p 50p 200p)
vtapn srcn 0 pulse({vcc} {vcc - 0.3} 12n 50p 50p 50p 200p)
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

* div4 alone at 700 MHz, which is 1.2 times the fast-corner top over N = 16
* A burst of 12 input periods, read at the first pause.
vsrc4 src4 0 pulse(0 {vdd} 1.2n 100p 100p 614p 1428p 12)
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

* stored vectors
.save v(div) v(divp) v(divn) v(out4)

.control
* frequency check
* Only 5 GHz, the required minimum, is run, so f_max_ghz is 5 when all three counts are right
* and 0 otherwise, and no margin above 5 GHz is measured. Each frequency added to the list costs
* about as much CPU again, and the list is searched upwards and ends at the first failure.
* Each frequency is one transient from the supply ramp, counted from 17 ns. N = 16, 32 and 63
* follow each other in the same run: the code bits change 4 input periods before the next output
* edge is due at the old N, the output period then running is let pass because some cells still
* used the old bits in it, and the next one must be exactly N input periods long (within half a
* period). The run pauses about every N periods until both edges are in, so it runs no longer
* than needed.
* The largest step is a fiftieth of the input period. Longer steps let Newton on the npn13G2
* self-heating nodes diverge at the clock edges, and the run stops with a NaN in the temperature
* limiting and then a time step too small (at slow with an eighth of the period).
let f_max_ghz = 0
let conv_rise_ps = 0
let conv_fall_ps = 0
let div4_ratio = 0
let going = 1
let first = 1
let pulse = @vtapp[pulse]
foreach freq 5e9
  if going = 1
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
    let largest = period/50
    let counted = 1
    let phase = 0
    let pause = 17n
    let left = 3
    foreach count 16 32 63
      let left = left - 1

      * code bits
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

        * run until two rising edges of div after the window start
        * Each pause counts the edges on the stored waveform first, because a failed measure
        * would stop the signoff run.
        let start = pause
        let stop = start + ($count + 4)*period
        let tries = 0
        let edges = 0
        while (edges lt 2) and (tries lt 5)
          stop when time > $&stop
          if (phase = 0) and (tries = 0)
            tran $&largest 300n 0 $&largest uic
          else
            resume
          end
          delete all
          let high = v(div) gt 0.6
          let total = length(high)
          let late = time[1,total-1] gt start
          let rising = high[1,total-1]*(1 - high[0,total-2])*late
          let edges = mean(rising)*(total - 1)
          let stop = stop + $count*period
          if edges = 1
            let e0 = 0
            meas tran e0 when v(div)=0.6 rise=1 td=$&start
            let stop = e0 + ($count + 4)*period
          end
          let tries = tries + 1
        end

        * count check
        if edges ge 2
          let e1 = 0
          let e2 = 0
          meas tran e1 when v(div)=0.6 rise=1 td=$&start
          meas tran e2 when v(div)=0.6 rise=2 td=$&start
          let ratio = (e2 - e1)/period
          echo "f $freq N $count periods $&ratio"
          let counted = abs(ratio - $count) lt 0.5
        else
          echo "f $freq N $count edges $&edges"
          let counted = 0
        end

        * converter delay at the counted edge
        if counted = 1
          let before = e1 - 1n
          let xr = 0
          let xf = 0
          let yf = 0
          meas tran xr when v(divp)=v(divn) rise=1 td=$&before
          meas tran xf when v(divp)=v(divn) fall=1 td=$&e1
          meas tran yf when v(div)=0.6 fall=1 td=$&xf
          let rise_ps = 1e12*(e1 - xr)
          let fall_ps = 1e12*(yf - xf)
          if rise_ps gt conv_rise_ps
            let conv_rise_ps = rise_ps
          end
          if fall_ps gt conv_fall_ps
            let conv_fall_ps = fall_ps
          end

          * old bits held late into the next output period
          * A change early in that period is taken up by it, which then runs at the new N. Held
          * late, the passed period can end at the old N, 31 input periods sooner from 32 to 63.
          let hold = e2 + ($count - 4)*period
          if (left gt 0) and (time[length(time) - 1] lt hold)
            stop when time > $&hold
            resume
            delete all
          end
          let pause = time[length(time) - 1]
        end

        * div4 alone, in the first pause
        if first = 1
          let high = v(out4) gt 0.6
          let total = length(high)
          let late = time[1,total-1] gt 2n
          let rising = high[1,total-1]*(1 - high[0,total-2])*late
          if mean(rising)*(total - 1) ge 2
            let q1 = 0
            let q2 = 0
            meas tran q1 when v(out4)=0.6 rise=1 td=2n
            meas tran q2 when v(out4)=0.6 rise=2 td=2n
            let div4_ratio = (q2 - q1)/1.428n
          end
          let first = 0
        end
        let phase = phase + 1
      end
    end
    if counted = 1
      let f_max_ghz = $freq/1e9
    else
      let going = 0
    end
  end
end

* figures
let conv_delay_ps = conv_rise_ps
if conv_fall_ps gt conv_rise_ps
  let conv_delay_ps = conv_fall_ps
end
echo "f_max_ghz = $&f_max_ghz"
echo "conv_delay_ps = $&conv_delay_ps"
echo "conv_rise_ps = $&conv_rise_ps"
echo "conv_fall_ps = $&conv_fall_ps"
echo "div4_ratio = $&div4_ratio"
rusage all
.endc

.end
