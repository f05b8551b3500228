# Noise budget

The noise budget estimates the rms jitter of the output from 10 kHz to 62.5 MHz with an ideal reference, with injection and in fallback, at 2.0 and 4.0 GHz, and reports the worse of the two frequencies. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure is an estimate built from simulated sensitivities and device noise. None is the jitter of a simulated waveform.

The model bench calls `budget(folder, header, netlist, fits)` in `model/noise.py` at each corner with the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and with its own block fits turned into the budget's inputs by `model_fits`. These give the ring's band, vctrl and fractional tuning k for each output frequency, the pull maps fitted at 2.0 and 4.0 GHz, the pump current, the pump's on-time (the detector's overlap) and the tracking charge. The budget keeps every simulated source on its frequency grid in `noise/sources.json`, and `shape` turns such a file into the figures again without ngspice, so that another α or loop can be tried on the same sources.

`python3 -m model.noise --corner C --out DIR` runs the same budget outside signoff on the fits that the model bench recorded at that corner (`runs/model.C.fits.json`, or `--fits FILE`). With `--sources FILE` it shapes the sources of an earlier run and simulates nothing, and `--alpha A` puts one α in place of the maps' at both outputs.

## Sources

| source | simulation | how it enters |
|---|---|---|
| ring | impulse sensitivity function (ISF) from 20 differential kicks of 1 fC, one transient of ilro with vtoi, bias, spine and cmlbuf as in the ring bench, 200 steps a cycle; `.noise` of each stage's differential output current at 3 points over an eighth of a clean cycle after the kicks, with ilro alone and its outputs, tail lines and ib_inj held at their levels from the transient | timing drift of the ring |
| vtoi | `.noise` of v(tsw, tcc) at the operating point of the ring bench's circuit, referred to vctrl through the transfer at 1 kHz | frequency modulation through k |
| filter | `.noise` at vctrl of the filter alone | frequency modulation through k |
| pump | `.noise` of the current into a held vctrl with both sources on, scaled by the share of the reference period that both conduct | current at the pump output in fallback, and the tracking pair's current into vint with injection |
| refbuf, dcdl, pulser | one reference edge through refbuf, dcdl at coarse 64 and fine 0, and ilro's pulse generator; at each node's crossing, the node's current and its `.noise` with every path node held at its level | timing of the injection instant, or of the reference in fallback |

The kick charge enters the positive output of the kicked stage and leaves the negative one. A kick at phase x after the stage's rising zero crossing moves the later edges by h(x) q, and the 20 kicks step through the cycle while rotating over the four stages. Since the ring is differential, h(x + 1/2) = −h(x), and the samples of all stages are folded into one half cycle. The shift is read at least half a period after each kick, against a period fitted over the clean cycles before and after the kicks.

## Transfer functions

A differential noise current i_p − i_n of a stage moves its timing by h/2 per coulomb. Over the cycle the white level S_w is weighted by h², and each half cycle's flicker is taken as coherent within that half, so the ring's timing drifts with

S_t(f) = (c_w + c_f / f) / (2πf)², c_w = Σ ⟨(h/2)² S_w⟩, c_f = 2 Σ (½ ⟨(h/2) √K⟩)²,

summed over the four stages, with ⟨⟩ the mean over half a cycle and K the 1/f coefficient of each point's current. The output phase noise is S_φ = (2π f_out)² S_t. A control voltage noise S_v gives S_φ = (k f_out)² S_v / f².

In fallback the open loop at the reference is G(f) = I_cp Z(f) k f_ref / (j2πf), with Z = (R + 1/(sC1)) ∥ 1/(sC2), independent of N. The ring, vtoi and filter noise reach the output through |1/(1 + G)|², the pump's current noise through |2πN/I_cp · G/(1 + G)|², and the refbuf's timing noise through |G/(1 + G)|².

With injection, each injection removes the share α of the ring's timing error relative to the injection instant, once a reference period. The ring side (its own devices, vtoi, the filter and the tracking pump, all of which move the ring's frequency) is therefore shaped by the discrete high-pass

|H|² = |1 − z⁻¹|² / |1 − (1 − α) z⁻¹|², z = exp(j2πf/f_ref),

and the timing of the injection instant (refbuf, dcdl, pulser, and the reference when one is added) by the complement |1 − H|² = α² / |1 − (1 − α) z⁻¹|². The form holds for every α between 0 and 2. For small α its corner is α f_ref/2π, and at f_ref/2 the high-pass is 4/(2 − α)². A value outside 0 to 2 is refused.

α is the one at the lock point of each output, at the corner. It is the slope of that output's pull map over the ring period where the map rises through its centre, which is where the trimmed ring locks (doc/model.md). A map that carries its own `alpha_lock` is taken at that value, and a fits key `alpha_lock` (one number, or one for each output) overrides the maps. The jitter with injection goes roughly as α^−½, so the corner with the weakest lock point sets the row. The α of the peak slope, and the peak pull of the injection bench, are not used, because the loop does not lock there.

In the run state the main pump is held. The tracking pair, half the main pair, opens once every 16 reference cycles for 2q/I_cp, with q the fitted tracking charge. Its noise is taken as a quarter of the measured noise of both main sources on, times that duty, and it reaches vctrl from vint through 1/(s(C₁ + C₂)(1 + sRC₁C₂/(C₁ + C₂))).

Each edge of the reference path is one node with its driving current I at the crossing and a window τ = vdd / slew. Noise charge inside the window moves the crossing by 1/I per coulomb, so one edge each reference period gives

S_t(f) = Σ (S_w τ / f_ref + τ² K / f) / I².

## Figures

Each corner's figures come from `python3 -m model.noise --corner C --out build/noise-C` on the schematic, with the fits that the model bench recorded in `runs/model.C.fits.json` (runs/noise.tt.txt, runs/noise.slow.txt, runs/noise.fast.txt). Each row gives the worse of 2.0 and 4.0 GHz unless it names the frequency.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| α at the lock point, 2.0 and 4.0 GHz | 0.21, 0.13 | 0.39, 0.59 | 0.14, 0.18 | |
| jitter with injection | 18.0 ps (4.0 GHz) | 11.5 ps (2.0 GHz) | 15.1 ps (2.0 GHz) | 5 ps |
| of which vtoi | 17.7 ps | 11.1 ps | 14.9 ps | |
| of which ring | 3.27 ps | 2.82 ps | 2.30 ps | |
| of which filter, tracking pump | 0.88, 0.74 ps | 0.51, 0.29 ps | 0.62, 0.60 ps | |
| of which dcdl, pulser, refbuf | 0.33, 0.14, 0.03 ps | 0.68, 0.32, 0.08 ps | 0.21, 0.11, 0.02 ps | |
| jitter in fallback | 20.5 ps | 23.2 ps | 18.6 ps | 10 ps |
| of which vtoi, 4.0 GHz | 20.0 ps | 20.8 ps | 18.0 ps | |
| of which ring, 4.0 GHz | 4.07 ps | 5.63 ps | 2.95 ps | |
| fallback crossover and margin at the corner's filter, 2.0 GHz | 2.21 MHz, 61.7° | 2.56 MHz, 55.0° | 2.03 MHz, 65.6° | |
| fallback crossover and margin at the corner's filter, 4.0 GHz | 2.20 MHz, 61.8° | 2.35 MHz, 56.9° | 2.05 MHz, 65.4° | |

The former shaping, a continuous high-pass with its corner at α f_ref/2π and α = 0.5 at every corner, gave 7.61, 9.00 and 6.83 ps with injection in the model bench of the CI of 2fe0a88 (runs/model.*.txt), whose fallback figures equal these runs' to six digits. The lower α at the lock point accounts for most of the rise. The same sources shaped by the discrete form at α = 0.5 give 8.60, 10.2 and 7.76 ps (runs/noise-alpha.txt), because the discrete high-pass passes more than the continuous one towards f_ref/2. The fallback figures do not change.

Both rows fail at every corner, and vtoi sets both. Its noise on the tail lines, referred to vctrl, reaches the ring's frequency through k = 0.98 /V at typical. With injection, nearly all of it lies below the injection corner, which α at the lock point puts at 2.6 to 4.1 MHz at typical. The fallback loop uses the measured k, not the plan's 0.4 /V, so with the filter and pump as drawn its crossover is 2.0 to 2.6 MHz instead of near 1 MHz. The crossover and margin above use the filter's R, C₁ and C₂ as simulated at the corner, which lie about 10 % above nominal at slow and 10 % below at fast, so they differ from the model bench's `crossover_mhz` and `phase_margin_deg`, which use the values drawn in `ip/filter.sp`.

The α of the recorded fits is that of the maps fitted in the model bench run of 13613a6. The CI of 2fe0a88 shares the loop bench's 4.0 GHz map and read α = 0.27 at typical, 0.30 at slow and 0.20 at fast there (runs/model.*.txt), so the 4.0 GHz figures above move with whichever map the bench fits. The model bench at typical, which fitted the same maps as that CI, gives 13.7 ps with injection at 2.0 GHz (α 0.21) and 11.8 ps at 4.0 GHz (α 0.27), and 20.5 ps in fallback (runs/model-noise.tt.txt).

A reference with a flat floor of −150 dBc/Hz, added for information, moves no figure by more than 0.01 ps (`jitter_*_ref_ps`). `doc/phase-noise.png` shows the phase noise by source at 4.0 GHz, drawn by `model/plot_noise.py` from the spectra of an earlier typical run (`runs/noise.tt.spectra_4g0.csv`) with the former shaping at α = 0.5.

## What the budget leaves out

- The common-mode ISF: kicks and noise currents are differential.
- The noise that the spine and cmlbuf inputs put on the ring's nodes, since the held decks carry ilro alone.
- The frequency modulation by the ring's own tail units, whose noise is uncorrelated between stages. From the unit counts (ten tail units a line unit, four stages) it is estimated at about a fortieth of the vtoi's in power.
- The detector's and the divider's noise, and the end of the pulse, which sets the injected charge.
- The calibrated dcode: the path runs at coarse 64, where calibration starts.

The pump's on-time is taken as 200 ps, the top of the detector's reset pulse budget, unless a fit gives it.

## Run time

The typical run took 110 s of CPU at one ngspice thread, of which 83 s were the two kick transients, 14 s the reference path, 8 s the ring's held points and 4 s the vtoi, pump and filter. The slow and fast runs took 142 s and 119 s. The budget allows 3 minutes a corner. Each kick transient runs about 8600 steps (20 kicks 1.55 cycles apart, after 5 cycles of start and clean running, at 200 steps a cycle). Shaping recorded sources again takes well under a second.
