# Loop model

The loop model is an ngspice deck of the whole multiplier in which the ring, the divider, the detector, the pump and the delay line are behavioural and the logic is the RTL of jamclk_ctrl. Every parameter comes from short transistor runs that the model bench makes at the same corner, so a figure of the model is a figure of that corner's schematic blocks, not of the plan. The model gives the cold-start time, the fallback phase margin, the warm-up, band-step and tracking-polarity cases, and, through `model/loopmodel.py`, the phase-step response that the loop bench compares with the transistors.

## Ring

The ring is the Verilog-A module `jamring` (`model/ring.va`), compiled by OpenVAF into each run folder. Its phase θ, in ring cycles and whole at each rising crossing, is held on the node `ph` as θ − N f_ref t, so that the node stays small in lock. It obeys

dθ/dt = f(b, v) − p(t) f P(θ₀) / w

f(b, v) = F(b) exp(k(b) (v − v_mid)) (1 + tc ΔT(t)) (1 + δ(t))

where b is the band code, v is vctrl and v_mid is vdd/2. F(b) is straight on a log axis between five anchor bands, and k(b) is straight in the band code between the bands of 2.0 and 4.0 GHz and constant beyond them. The band enters as the weighted sum of its five bits after 100 ps bridges, so a band step moves the code linearly from one value to the next. ΔT is a warm-up ramp and δ a detuning step, both zero except in their own cases.

Each injection is a triangle p(t) of area w (the pulser's 30 ps), one width up and one down, whose corners are all events, so the solver's trapezoidal steps integrate its area exactly. The pull P is the measured pull map, a centre and one or two harmonics in seconds against the ring's phase at the pulse, positive when the ring is delayed:

P(φ) = c₀ + a₁ cos 2πφ + b₁ sin 2πφ + a₂ cos 4πφ + b₂ sin 4πφ

Maps are fitted at 2.0 and at 4.0 GHz. A run at N takes the map whose frequency lies nearer N f_ref on a log axis (2.0 GHz up to N = 22, 4.0 GHz from N = 23) and scales its coefficients by the ratio of that frequency to N f_ref, because a pull scales with the ring period (`deck.pull_at`).

P is read at θ₀, the phase the ring had when the pulse began. θ₀ comes from cos 2πθ and sin 2πθ delayed by three pulse widths through two matched transmission lines, advanced by the free run since then. Read from the phase during the pulse, the pull would feed back on itself and, where the map is steep (α near 1), misplace the lock point or settle into a two-cycle oscillation. The lines carry the phase only in a window that closes before each pulse, because their step control stalls the solver wherever the ring runs far from N f_ref, as in the band search.

div and div4 are read from the phase without crossings: div = ½(1 + tanh(30 sin(2πθ/N))), and div4 the same with 4N, through an adc bridge at vdd/2. div rises where θ is a whole multiple of N.

## Time step

No step resolves a ring cycle. The largest step is 2 ns, a quarter of the reference period, because the phase integrates a frequency that only the filter moves, and the filter's fastest pole (R C₂, 32 ns) is sixteen such steps. The ring bounds the step so that it lands 0.5 ps past each rising edge of div, so div reaches the detector within about 1.5 ps of its true time (a fixed latency). From 30 ps before an injection to its end, steps are at most a quarter of a width, because the solver's first step after a breakpoint is a backward Euler step that would otherwise double the pulse's area; in the window before that they are at most one width, so that the delayed phase lines hold a fine history. Every detector, pump, tracking and injection edge is a digital event, and the bridges that turn them into currents give the solver breakpoints at their edges.

This is enough for the figures the model gives, because each is read from the phase, not from sampled edges: the lock time and the count of ring cycles in a reference period come from the phase at the reference edges, div's offset from the phase where it is a whole multiple of N, the peak frequency from the phase over each reference period, and the spur from ring edges found where the phase passes a whole number, between solver points where the frequency is constant.

## Detector, pump and filter

The reference reaches the detector, its flops and the logic through a buffer of refbuf's measured delay. The detector is two XSPICE flip-flops and an and gate. Their clock delays are the pump run's delays from the ref and div pins to up and dn, with dn's moved so that the model's zero-charge offset equals the transistors'. The reset gate's delay is the measured overlap of up and dn. early samples div at each reference edge and appears 0.5 ns later, inwin holds when div and ref each precede the other delayed by 75 ps, and the tracking pulse is 200 ps from each reference edge, its sign from early, as in `ip/pfd.sp`. up and dn are cut by track, hold and preset.

The pump is two behavioural current sources into vctrl of the fitted up and down currents, and two into vint that give the fitted tracking charge a pulse. preset pulls vctrl to vdd/2 through 10 kΩ, and the window comparators flag vctrl below 0.29 vdd or above 0.71 vdd. The filter is R, C₁ and C₂ at the values of `ip/filter.sp` (5 kΩ, 160 pF, 6.4 pF); it is not fitted at the corner.

## Delay line and logic

The delay line is a chain of XSPICE buffers: a fixed part, then one stage a code bit that adds its binary weight of the fitted coarse or fine step, so its delay is the fitted base at code 64 · 8 plus the steps from there. Its input is a 1 ns pulse from each reference edge, which has left the line before the logic can change dcode.

jamclk_ctrl runs in Icarus through d_cosim (`simulation="ivlng"`). `model/jamclk_model.sv` packs its inputs (ref, div4, early, inwin, vlo, vhi) and outputs (band, preset, hold, inj_en, track, lock, fallback, en, dcode) into one vector each, and holds the cold start's register writes: reset for four reference cycles, then NDIV, then CTRL with start set. Its outputs reach the deck 1 ns after their Icarus event. With a shorter delay the Icarus shim runs ahead of ngspice's time when ngspice rejects a step, and the run stops.

## Fits

| fit | runs at the corner | gives |
|---|---|---|
| ring | bands 0, 8, 16, 24 and 31 at vdd/2; the bands nearest 2.0 and 4.0 GHz at vdd/2 ± 0.08 V; 50 steps a cycle of 1.15 times the expected frequency | F(b), k at 2.0 and 4.0 GHz, their bands and vctrl |
| pull | `RingBench.fit_pull_map` at the 2.0 and 4.0 GHz points: 12 pulses 8 ns apart, 8 more when the map needs a second harmonic | c₀, a₁, b₁, a₂, b₂, α at the lock phase, at its peak and from the pulses near the lock phase, for each map |
| delay line | `RingBench.fit_delay_line`, codes 32, 64 and 96 coarse and 64 with fine 7, each behind its own refbuf | base at code 512, coarse and fine steps, refbuf's delay |
| pump | refbuf, pfd, pump and filter held at vdd/2, one reference cycle at each of ±100 and ±300 ps, one aligned cycle, then tracking with div 1 ns early and late | up and down currents, zero-charge offset, refbuf and edge delays, overlap, tracking charge of each sign |

Each ring run starts from the deck's operating point. The ring starts in a mode of about twice its frequency and leaves it after two to four of its own cycles (3 ns in band 0 at slow), so only the edges from which every period lies within 2 % of the final one are timed (`measure.settled_edges`), over at least eight cycles. A run too short for that is made again twice as long. The frequency moves by about 5e-4 between largest steps of 3.3 and 4.4 ps at 4.0 GHz, so both runs of a k pair take the same step.

### Pull map

The pull-map run holds the ring at its band and vctrl with injection on. Each reference edge reaches the pulser through an inv_2 and the inv_1 that ends the delay line, as in the injlock bench, because the idle delay line and refbuf would add more than a third to every step of a 100 ns run. The pulses are one reference period and 5/12 of a ring period apart, so twelve of them cover the ring's phase evenly, and the stride exceeds the peak pull, so the ring does not lock to them. `measure.injection_pulls` gives each pulse's phase at the pulser (from the rising edge of dly) and the shift it leaves on the ring's edges, judged against one line through the free edges before it and after it.

`measure.pull_map` fits one harmonic (c₀, a₁, b₁) and keeps it unless its rms residual exceeds 10 % of its half-range. The second harmonic then needs 20 pulses, four for each of five coefficients, and a second run of eight pulses 3/8 of a period apart, moved by 1/48 of a period so that no pulse repeats one of the first run, brings them to 20. A map fitted with fewer pulses a coefficient is refused.

α is the share of a small timing error that one injection removes: the slope of the map over the ring period, α = (dP/dφ)/T, at the lock phase. The lock phase is where the map gives the pull that the free ring needs each reference period, on the rising side (the steepest, where there are two). The trimmed ring runs at N f_ref (1 + c₀/T_ref), so the model bench reads α where P equals its centre (`alpha_lock`). The peak of the slope (`alpha_peak`) is printed beside it, and the noise budget takes the lock value of each output's map (doc/noise.md).

## Cases

| case | run | figure |
|---|---|---|
| cold start | N = 16 to 32, 34 µs each, from vctrl = 0 | `model.lock_us`, the latest time at which lock and track are set and stay so for 2 µs with N ring cycles in every reference period |
| fallback margin | from the fitted pump current and k and the filter as drawn, per band of 2.0 and 4.0 GHz | `model.phase_margin_deg`, the smaller, and `model.crossover_mhz`, the crossover of that band |
| warm-up at 5 K/ms | the N = 32 start, then from 24 µs to 100 µs the ring slows by 0.31 %/K and the injection path grows by 0.8 ps/K | `model.drift_locked`, `model.drift_spur_dbc` over the last 4 µs |
| band step | N = 32, then from 24 µs to 100 µs a warm-up of 1.5 K/µs, fast enough to use up the band's reach and step bands | `model.band_step_peak_ratio`, the highest mean frequency over a reference period after lock is first set, over N f_ref |
| tracking polarity | N = 32, then at 24 µs the ring is detuned by 30 % of the way from the pull map's centre to its peak; once with the fitted pump, once with its tracking pair swapped | `model.tracking_polarity`, 1 when the first holds lock to 44 µs and the second does not |

The polarity bench (`benches/polarity.py`) runs the pump fit on the transistors at the corner and then the tracking-polarity case, with the ring, pull-map and delay-line fits that the model bench recorded at the same corner (`runs/model.CORNER.fits.json`). It takes about a minute and gives `polarity.tracking_polarity`, which the planted fault `tests/faults/pump_tracking_swapped.patch` moves to 0.

The warm-up rate of the band-step case is far faster than a die warms. It is chosen so that the logic's band steps happen within the run, and the case judges the band step, not tracking. The detuning of the polarity case is small because the logic's loss-of-lock watch reads inwin, whose window is ±75 ps. A detuning near the edge of the pull map moves the lock point, and div with it, by more than that, so the logic drops lock at once whatever the pump does.

## Use by the loop bench

`phase_step_response(fits, ...)` in `model/loopmodel.py` runs the same deck with fixed codes (track and injection on, hold off) and returns div's offset from ref at each reference edge around a reference step. It takes the loop bench's own fits and the reference period of its run, and places the first injection at the lock phase for the pull that the free ring needs in that period. `step_moves` turns the offsets into how far div has followed the step, and `figures.response_error_pct` gives the rms difference of two such responses in percent of the step.

| key | value |
|---|---|
| ring_hz | free-running ring of the whole deck at the trimmed vctrl |
| k_per_v, vctrl_v | the ring's gain and the trimmed vctrl |
| pull | the loop bench's map, five coefficients in seconds (c₀, a₁, a₂, b₁, b₂), taken as it is |
| delay_s | ref_in edge to dly at the run's code |
| pump | the pump fit of `model.fits.pump_fit` at the corner: up and down currents, edge delays, overlap, edge, tracking charges q_tup and q_tdn, refbuf's delay |
| alpha (optional) | α of the loop bench's map at its lock phase; the model's must agree within 2 % |
| vdd, pull_width_s, filter (optional) | as in the model bench |

A call without a pump fit, or with one that lacks a value or holds a non-finite or non-positive current or delay, fails with `ModelError`. The run's reference period is the keyword `reference_period` (8 ns by default).

## Results

Every figure below comes from the model, with block fits made on the schematic at the same corner, in the runs recorded in `runs/model.tt.txt`, `runs/model.slow.txt` and `runs/model.fast.txt`, whose fits are kept beside them (`runs/model.*.fits.json`).

| figure | typical | slow | fast | limit |
|---|---|---|---|---|
| cold start to injection lock, latest of N = 16 to 32 | 22.9 µs | 22.8 µs | 26.3 µs | at most 30 µs |
| fallback phase margin, worse band | 61.7° | 60.1° | 61.7° | at least 60° (stretch) |
| fallback crossover of the same band | 2.21 MHz | 2.44 MHz | 2.22 MHz | near 1.2 MHz planned |
| warm-up at 5 K/ms: lock held, spur | held, −64.5 dBc | held, −56.1 dBc | held, −68.8 dBc | held, at most −35 dBc |
| peak mean frequency through band steps, over N f_ref | 1.0104 | 1.0105 | 1.2025 | at most 1.01 |
| tracking polarity | met | met | met | fitted holds, swapped loses |
| fitted tracking charge, up and down | 4.48, 4.33 fC | 5.70, 5.79 fC | 4.09, 3.74 fC |  |
| rms jitter with injection at α 0.5 and the former shaping, in fallback | 7.61, 20.5 ps | 9.00, 23.2 ps | 6.83, 18.6 ps | at most 5, 10 ps |
| pull map at 2.0 GHz: pulses, harmonics, residual | 20, 2, 6.0 ps | 20, 2, 5.9 ps | 20, 2, 5.8 ps |  |
| pull map at 2.0 GHz: centre, half-range | 5.8, 47.3 ps | 8.9, 63.8 ps | 2.6, 24.9 ps |  |
| pull map at 2.0 GHz: α at the lock phase, peak, local | 0.21, 0.50, 0.26 | 0.39, 0.75, 0.51 | 0.14, 0.23, 0.09 |  |
| pull map at 4.0 GHz: pulses, harmonics, residual | 20, 2, 5.0 ps | 20, 2, 7.6 ps | 20, 2, 3.5 ps |  |
| pull map at 4.0 GHz: centre, half-range | 7.6, 40.8 ps | 9.1, 44.5 ps | 3.4, 20.8 ps |  |
| pull map at 4.0 GHz: α at the lock phase, peak, local | 0.13, 0.86, 0.31 | 0.59, 1.11, 0.64 | 0.18, 0.39, 0.23 |  |

Every N from 16 to 32 locks at every corner. The maps keep their second harmonic at both frequencies and every corner, and their α at the lock phase differs from the slope of the pulses near it by up to a factor of 2.4 (doc/notes/model-pull-map.md). The jitter row above comes from the budget as it was, at α = 0.5 for every corner. The budget now takes each map's α at the lock phase with a discrete high-pass, which on the recorded fits of each corner gives 18.0, 11.5 and 15.1 ps with injection at typical, slow and fast (runs/noise.*.txt, doc/noise.md). A model bench run at typical with its own fits gives 13.7 ps with injection, 20.5 ps in fallback and `crossover_mhz` = 2.21 MHz beside a margin of 61.7°, and locks every N by 22.9 µs (runs/model-noise.tt.txt).

The margin and crossover do not depend on N, because k is fractional. They use the filter as drawn in `ip/filter.sp` and the fitted pump current and k, and every corner's crossover lies near 2.2 MHz because the fitted k is 0.84 to 1.10 /V where the plan has 0.4 /V. The filter's own passives move with the corner. With R, C₁ and C₂ as simulated at the corner, about 10 % above nominal at slow and 10 % below at fast, the noise budget finds 55.0° at 2.56 MHz at slow and 65.4° at 2.05 MHz at fast in the worse band (runs/noise.slow.txt, runs/noise.fast.txt), so the stretch margin of 60° is met at slow only with the passives at nominal.

At typical and slow the band-step peak comes from the fallback loop's acquisition after a step to a faster band: from the preset some 20 % below N f_ref the loop overshoots by about 1 %. At fast an acquisition after a band step timed out and the logic restarted the band search, which ran the ring some 20 % over N f_ref while lock was clear.

The polarity bench gives `polarity.tracking_polarity` = 1 at every corner in about a minute (`runs/polarity.*.txt`), and 0 with the swapped tracking pair (`runs/polarity-fault.tt.txt`).

## CPU

| part, CPU seconds | typical | slow | fast |
|---|---|---|---|
| ring fit, 9 runs | 88 | 68 | 109 |
| pull maps, 2 × 20 pulses | 375 | 383 | 511 |
| delay line | 38 | 35 | 27 |
| pump | 61 | 55 | 35 |
| 17 cold starts | 133 | 164 | 145 |
| band step and tracking polarity | 33 | 35 | 40 |
| noise budget (of which the two ISF transients) | 189 (132) | 229 (159) | 163 (115) |
| whole bench | 927 | 979 | 1040 |

The same run of one deck takes up to twice as long when the machine is busy (the pump run took 30 to 61 s at typical), so the figures compare only within a run. The pull maps dominate. Each map covers 20 reference periods of the ring deck at 50 steps a ring cycle, at about 9 ms a step at typical, and the ring deck's cost is mostly its device evaluation (ilro alone holds 143 r3_cmc resistors and 37 npn13G2).
