# Noise budget

The noise budget estimates the rms jitter of the output from 10 kHz to 62.5 MHz with an ideal reference, with injection and in fallback, at 2.0 and 4.0 GHz, and reports the worse of the two frequencies. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure is an estimate built from simulated sensitivities and device noise. None is the jitter of a simulated waveform.

The model bench calls `budget(folder, header, netlist, fits)` in `model/noise.py` at each corner with the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The fits give the ring's band, vctrl and fractional tuning k for each output frequency, and optionally the corner's measured alpha, the pump current and the pump's on-time. `python3 -m model.noise --corner C --out DIR` runs the same budget outside signoff from the ring and injection records in `runs/`.

## Sources

| source | simulation | how it enters |
|---|---|---|
| ring | impulse sensitivity function (ISF) from 20 differential kicks of 1 fC, one transient of ilro with vtoi, bias, spine and cmlbuf as in the ring bench, 200 steps a cycle; `.noise` of each stage's differential output current at 3 points over an eighth of a clean cycle after the kicks, with ilro alone and its outputs, tail lines and ib_inj held at their levels from the transient | timing drift of the ring |
| vtoi | `.noise` of v(tsw, tcc) at the operating point of the ring bench's circuit, referred to vctrl through the transfer at 1 kHz | frequency modulation through k |
| filter | `.noise` at vctrl of the filter alone | frequency modulation through k |
| pump | `.noise` of the current into a held vctrl with both sources on, scaled by the share of the reference period that both conduct | current at the pump output |
| refbuf, dcdl, pulser | one reference edge through refbuf, dcdl at coarse 64 and fine 0, and ilro's pulse generator; at each node's crossing, the node's current and its `.noise` with every path node held at its level | timing of the injection instant, or of the reference in fallback |

The kick charge enters the positive output of the kicked stage and leaves the negative one. A kick at phase x after the stage's rising zero crossing moves the later edges by h(x) q, and the 20 kicks step through the cycle while rotating over the four stages. Since the ring is differential, h(x + 1/2) = −h(x), and the samples of all stages are folded into one half cycle. The shift is read at least half a period after each kick, against a period fitted over the clean cycles before and after the kicks.

## Transfer functions

A differential noise current i_p − i_n of a stage moves its timing by h/2 per coulomb. Over the cycle the white level S_w is weighted by h², and each half cycle's flicker is taken as coherent within that half, so the ring's timing drifts with

S_t(f) = (c_w + c_f / f) / (2πf)², c_w = Σ ⟨(h/2)² S_w⟩, c_f = 2 Σ (½ ⟨(h/2) √K⟩)²,

summed over the four stages, with ⟨⟩ the mean over half a cycle and K the 1/f coefficient of each point's current. The output phase noise is S_φ = (2π f_out)² S_t. A control voltage noise S_v gives S_φ = (k f_out)² S_v / f².

In fallback the open loop at the reference is G(f) = I_cp Z(f) k f_ref / (j2πf), with Z = (R + 1/(sC1)) ∥ 1/(sC2), independent of N. The ring, vtoi and filter noise reach the output through |1/(1 + G)|², the pump's current noise through |2πN/I_cp · G/(1 + G)|², and the refbuf's timing noise through |G/(1 + G)|².

With injection the ring side is high-passed by f² / (f² + f_inj²), with f_inj = α f_ref / 2π, and the timing of the injection instant reaches the output through the complement f_inj² / (f² + f_inj²). The budget takes α = 0.5 at every corner, the weakest corner's value by the output-site formula (20 ps at 4.0 GHz is α T / 2π), which puts f_inj at 9.95 MHz. The corner's measured α is printed beside it, with the injection jitter that it would give.

Each edge of the reference path is one node with its driving current I at the crossing and a window τ = vdd / slew. Noise charge inside the window moves the crossing by 1/I per coulomb, so one edge each reference period gives

S_t(f) = Σ (S_w τ / f_ref + τ² K / f) / I².

## Figures

The typical figures come from `python3 -m model.noise --corner tt` on the schematic with the ring re-sized for floorplan wire loads (runs/noise.tt.txt). The fits were the ring bench's bands 22 and 6 near the middle of vctrl and the injection bench's alpha.

| figure at tt | 2.0 GHz | 4.0 GHz | limit |
|---|---|---|---|
| jitter with injection, α = 0.5 | 7.51 ps | 7.48 ps | 5 ps |
| of which vtoi | 7.34 ps | 7.28 ps | |
| of which ring | 1.51 ps | 1.60 ps | |
| of which dcdl, pulser, refbuf | 0.42, 0.19, 0.05 ps | 0.42, 0.19, 0.05 ps | |
| jitter with injection at the measured α = 0.98 | 4.95 ps | 4.95 ps | |
| jitter in fallback | 20.1 ps | 20.1 ps | 10 ps |
| of which vtoi | 19.7 ps | 19.6 ps | |
| of which ring | 3.96 ps | 4.23 ps | |
| of which filter, pump | 1.10, 0.93 ps | 1.09, 0.92 ps | |
| free-running ring devices alone at 1 MHz | −88.7 dBc/Hz | −82.2 dBc/Hz | |
| ISF peak | 2.61 ps/fC | 2.65 ps/fC | |
| fallback crossover and phase margin | 2.23 MHz, 61.6° | 2.19 MHz, 61.9° | |

The same budget at the slow and fast corners (runs/noise.slow.txt, runs/noise.fast.txt) gives the following, each the worse of the two frequencies.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| jitter with injection, α = 0.5 | 7.51 ps | 8.82 ps | 6.81 ps | 5 ps |
| jitter in fallback | 20.1 ps | 22.7 ps | 18.4 ps | 10 ps |
| vtoi's part with injection, 4.0 GHz | 7.28 ps | 7.31 ps | 6.70 ps | |
| ring's part with injection, 4.0 GHz | 1.60 ps | 2.23 ps | 1.15 ps | |
| measured α, and the injection jitter at it, 4.0 GHz | 0.98, 4.95 ps | 1.10, 4.73 ps | 0.57, 6.31 ps | |

Both rows fail at every corner, and the vtoi sets both. At typical its noise on the tail lines is 121 nV/√Hz white and 711 nV/√Hz at 10 kHz referred to vctrl, and the ring turns it into frequency through k = 0.95 /V. The ring's own devices give 1.6 ps with injection and 4.2 ps in fallback there. The fallback loop uses the measured k, not the plan's 0.4 /V, so with the filter and pump as drawn its crossover is 2.2 MHz instead of 1 MHz.

A reference with a flat floor of −150 dBc/Hz, added for information, moves no figure by more than 0.01 ps (`jitter_*_ref_ps`). `doc/phase-noise.png` shows the phase noise by source at 4.0 GHz, drawn by `model/plot_noise.py` from the typical run's spectra.

## What the budget leaves out

- The common-mode ISF: kicks and noise currents are differential.
- The noise that the spine and cmlbuf inputs put on the ring's nodes, since the held decks carry ilro alone.
- The frequency modulation by the ring's own tail units, whose noise is uncorrelated between stages. From the unit counts (ten tail units a line unit, four stages) it is estimated at about a fortieth of the vtoi's in power.
- The detector's and the divider's noise, and the end of the pulse, which sets the injected charge.
- The calibrated dcode: the path runs at coarse 64, where calibration starts.

The pump's on-time is taken as 200 ps, the top of the detector's reset pulse budget, unless a fit gives it.

## Run time

The typical run took 271 s of CPU at one ngspice thread, of which 193 s were the two kick transients, 43 s the reference path, 23 s the ring's held points and 13 s the vtoi, pump and filter. The slow and fast runs took 288 s and 281 s. The budget allows 3 minutes a corner. Each kick transient runs about 8600 steps (20 kicks 1.55 cycles apart, after 5 cycles of start and clean running, at 200 steps a cycle) at about 11 ms a step.
