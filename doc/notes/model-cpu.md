# Model bench CPU time

The model bench spends its CPU in three kinds of run. The transistor fits (ring anchors, two pull maps, delay line and pump) take about 60% of it, the noise budget's transistor runs about 20%, and the 21 runs of the loop model with the logic (cold starts, warm-up, band step, polarity) about 18%. The pull maps (375 s at typical) and the delay-line fit are RingBench runs that the loop bench shares, so they are left as they are here. The polarity bench repeats the pump fit on the transistors, because its fault case patches the pump.

## What was cut

Every cut below leaves each figure of the bench unchanged to its printed digits.

| run | change | before | after |
|---|---|---|---|
| noise, reference path (30 operating points, 30 noise sweeps) | `.options noopiter` | 11,052 iterations, 17.5 s | 4,992 iterations, 10.5 s |
| noise, ring stages (six runs of four sweeps), vtoi and pump | `.options noopiter` | 29 operating points in gmin stepping after 100 failed iterations each | the same points, straight into gmin stepping |
| pump fit, 4,242 time points | `.save` of its six vectors and `noopiter` | 12,453 iterations, 42.1 s | 12,352 iterations with `noopiter`, 39.4 s with `.save` (run beside the old deck) |
| 21 loop-model runs | ring.osdi built once a bench, each controller once for its N | 21 openvaf and 21 iverilog runs | 1 and 17 |

Every operating point of these noise decks, and the one of the pump fit, fails its first 100 Newton iterations and then converges by dynamic gmin stepping. `noopiter` goes to gmin stepping at once and reaches the same point. Every `noise` command computes its own operating point again, so the reference-path deck had 60 of them.

The noise budget alone (`python3 model/noise.py --corner CORNER`), the decks of bd75a3a and 2f5b585 run side by side, gave every figure the same at both corners (runs/noise.tt.txt and runs/noise.slow.txt):

| part | typical before (s) | typical after (s) | slow before (s) | slow after (s) |
|---|---|---|---|---|
| reference path | 28.1 | 18.0 | 32.5 | 26.3 |
| ISF, both outputs | 115.3 | 109.3 | 109.2 | 108.6 |
| ring stages | 13.6 | 11.0 | 22.6 | 18.4 |
| vtoi | 2.8 | 2.9 | 4.9 | 4.1 |
| pump | 4.9 | 2.1 | 7.3 | 5.8 |
| total | 164.9 | 143.5 | 176.9 | 163.5 |

The ISF deck is the same in both, so its difference is the load of the machine.

## Whole bench

The whole bench was run beside the deck of bd75a3a, at the same time and with one thread each. At fast (2f5b585, runs/model.fast.txt) every figure came out the same, and the CPU went from 995 s to 970 s:

| part | before (s) | after (s) |
|---|---|---|
| ring fits | 120.8 | 119.4 |
| pull maps | 456.3 | 454.4 |
| delay-line fit | 24.4 | 24.0 |
| pump fit | 41.6 | 43.3 |
| cold starts | 126.7 | 126.5 |
| band step | 20.3 | 19.5 |
| polarity case | 15.8 | 17.6 |
| noise | 179.9 | 162.0 |
| whole process | 994.7 | 969.8 |

The parts whose decks did not change moved by up to 2 s, and the pull maps at slow by 28 s, with the load of the machine. The cut is therefore about 20 s a corner in the noise budget and a few seconds in the compiles, near 2.5% of the bench.

At slow, a pair with the ISF transient on KLU (2c1ac47) gave every figure outside the noise budget the same, but the ISF run at 4.0 GHz warned of a singular matrix in gmin stepping and the runner failed it, so the ISF went back to the sparse solver. At typical the same pair printed the same eight rows and fit figures, but its run folders were emptied by the next run in the same build folder before the CPU figures were read. A second typical pair, of 2f5b585, stopped without output during its cold starts, so runs/model.tt.txt and runs/model.slow.txt still hold the runs of 13613a6.

The polarity bench, run beside the deck of bd75a3a, gave the same figures at typical, slow and fast in 60, 64 and 80 s against 59, 61 and 82 s. Its pump fit and two model runs are unchanged apart from the saved vectors and the first operating point, and the difference lies within the load of the machine.

The band-step peak at fast came out as 1.02823 in both decks, where runs/model.fast.txt of 13613a6 had 1.20252, so it moved with the commits between those runs and not with this change.

## Tried and left out

- Pump fit with a larger step. At 40 ps the zero-charge offset moved from -5.3 to -13.5 ps and the edge time from 88 to 102 ps, and at 80 and 160 ps the fit failed. The 20 ps step stays.
- The loop model's steps. After lock the model takes about 42 time points a reference period, most of them through the injection pulse, where the ring bounds its step to a share of the pulse width. Before injection it takes 5. About half of a run's CPU goes into handing control between ngspice and the Icarus shim (1.3 million futex calls in a 34 us cold start of 305,000 iterations). The same deck with fixed codes and injection on from the start took 35 us a time point against 60 us with the logic. Neither can be changed without changing the model.
- A shorter cold-start run. A lock counts only if lock stays high to the end of the run, so a shorter run would accept a lock that a longer one rejects.
- The ring fits. Each anchor is timed over every settled edge of its run, so a shorter window would change the fitted frequencies.

## What is left

A third of the bench is not within these decks. The two pull maps (about 450 s at fast, and 19,711 time points for the first map at 4.0 GHz at typical) are RingBench runs shared with the loop bench. The two ISF transients (about 110 s) are set by 20 kicks at 200 steps a cycle, and the 21 loop-model runs (about 165 s) by the injection pulse and the Icarus hand-over. Together with the pump fit, whose 20 ps step the charge figures need, they are 85% of the bench.
