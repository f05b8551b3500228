// behavioural ring of the loop model: phase and injection pull as continuous states
`include "disciplines.vams"
`include "constants.vams"

module jamring(vctrl, b0, b1, b2, b3, b4, pinj, mark, warn, window, cosd, sind, ph, cosph, sinph, div, div4, freq);
  inout vctrl, b0, b1, b2, b3, b4, pinj, mark, warn, window, cosd, sind, ph, cosph, sinph, div, div4, freq;
  electrical vctrl, b0, b1, b2, b3, b4, pinj, mark, warn, window, cosd, sind, ph, cosph, sinph, div, div4, freq;

  // free-running frequency at vmid for five anchor bands, log-interpolated between them
  parameter real code0 = 0;
  parameter real code1 = 8;
  parameter real code2 = 16;
  parameter real code3 = 24;
  parameter real code4 = 31;
  parameter real f0 = 1e9 from (0:inf);
  parameter real f1 = 1.5e9 from (0:inf);
  parameter real f2 = 2.2e9 from (0:inf);
  parameter real f3 = 3.3e9 from (0:inf);
  parameter real f4 = 5e9 from (0:inf);
  parameter real vmid = 0.6;

  // fractional tuning k (1/f df/dvctrl) at two bands, linear in the band code between them
  parameter real kcode_low = 8;
  parameter real kcode_high = 24;
  parameter real k_low = 0.9;
  parameter real k_high = 0.9;

  // pull map in seconds against the ring's phase in cycles, positive when the ring is delayed
  parameter real width = 30e-12 from (0:inf);
  parameter real centre = 0;
  parameter real cos1 = 0;
  parameter real sin1 = 0;
  parameter real cos2 = 0;
  parameter real sin2 = 0;

  // cosd and sind are cosph and sinph delayed by lookback, longer than a pulse, through the deck's
  // transmission lines
  parameter real lookback = 90e-12 from (0:inf);

  // phase is kept against fnom, so that the node stays small in lock
  parameter real fnom = 4e9 from (0:inf);
  parameter real divide = 32 from [1:inf);

  // warm-up: the ring slows by tc per kelvin while the die warms at ramp kelvin a second from t_ramp
  parameter real tc = -3.1e-3;
  parameter real ramp = 0;
  parameter real t_ramp = 0;

  // a step of the free-running frequency by detune at t_detune, over about a nanosecond
  parameter real detune = 0;
  parameter real t_detune = 1;

  parameter real pulse_steps = 4 from [1:inf);

  // smallest step near a div edge; the adc bridge that reads div reports its edge one step late, so div
  // lands within about two of these steps of its true time
  parameter real edge_step = 0.5e-12 from (0:inf);

  real code, logf, k, warm, f, theta, elapsed, advance, c1, s1, c2, s2, pull, dist;

  analog begin
    code = V(b0) + 2 * V(b1) + 4 * V(b2) + 8 * V(b3) + 16 * V(b4);
    if (code < code1)
      logf = ln(f0) + (code - code0) * (ln(f1) - ln(f0)) / (code1 - code0);
    else if (code < code2)
      logf = ln(f1) + (code - code1) * (ln(f2) - ln(f1)) / (code2 - code1);
    else if (code < code3)
      logf = ln(f2) + (code - code2) * (ln(f3) - ln(f2)) / (code3 - code2);
    else
      logf = ln(f3) + (code - code3) * (ln(f4) - ln(f3)) / (code4 - code3);
    k = k_low + (min(max(code, kcode_low), kcode_high) - kcode_low) * (k_high - k_low) / max(kcode_high - kcode_low, 1e-3);
    warm = ramp * max($abstime - t_ramp, 0);
    f = exp(logf + k * (V(vctrl) - vmid)) * (1 + tc * warm)
        * (1 + detune * 0.5 * (1 + tanh(($abstime - t_detune) / 1e-9)));

    // pinj is a triangle of area width over two widths, and mark the same triangle one width later. The
    // pull is read at the phase the ring had when the pulse began, taken from the phase before the pulse
    // (the delayed cosine and sine) and the free run since; read from the phase during the pulse it would feed back
    // on itself and misplace the lock point wherever the map is steep
    theta = V(ph) + fnom * $abstime;
    if (V(mark) > 0)
      elapsed = width * (1 + V(mark));
    else
      elapsed = width * V(pinj);
    advance = 2 * `M_PI * (fnom * ($abstime - lookback) + f * (lookback - elapsed));
    c1 = V(cosd) * cos(advance) - V(sind) * sin(advance);
    s1 = V(sind) * cos(advance) + V(cosd) * sin(advance);
    c2 = 2 * c1 * c1 - 1;
    s2 = 2 * s1 * c1;
    pull = centre + cos1 * c1 + sin1 * s1 + cos2 * c2 + sin2 * s2;
    I(ph) <+ 1e-9 * ddt(V(ph)) - 1e-9 * (f - fnom - V(pinj) * f * pull / width);

    V(cosph) <+ cos(2 * `M_PI * V(ph));
    V(sinph) <+ sin(2 * `M_PI * V(ph));
    V(div) <+ 0.5 * (1 + tanh(30 * sin(2 * `M_PI * theta / divide)));
    V(div4) <+ 0.5 * (1 + tanh(30 * sin(2 * `M_PI * theta / (4 * divide))));
    V(freq) <+ 1e-9 * f;

    // the step shrinks toward each rising edge of div, so that div's edge lands within a step of a
    // fraction of a picosecond; elsewhere the deck's step bound holds
    // warn starts a little before each pulse and ends with it; short steps through the pulse keep the
    // solver's first step after the pulse's breakpoint, a backward Euler step, from doubling its area
    dist = (divide * (floor(theta / divide) + 1) - theta) / f;
    // the window opens the delayed phase lines; steps of a width there lay their history down
    // finely enough to interpolate
    if (V(warn) > 0.5)
      $bound_step(min(dist + edge_step, width / pulse_steps));
    else if (V(window) > 0)
      $bound_step(min(dist + edge_step, width));
    else
      $bound_step(dist + edge_step);
  end
endmodule
