# Model bench CPU time

The model bench spends its CPU in three kinds of run. The transistor fits (ring anchors, two pull maps, delay line and pump) take about 60% of it, the noise budget's transistor runs about 20%, and the 21 runs of the loop model with the logic (cold starts, warm-up, band step, polarity) about 18%. The pull maps (375 s at typical) and the delay-line fit are RingBench runs that the loop bench shares, so they are left as they are here. The polarity bench repeats the pump fit on the transistors, because its fault case patches the pump.

## What was cut

Every cut below leaves each figure of the bench unchanged to its printed digits.

| run | change | before | after |
|---|---|---|---|
| noise, reference path (30 operating points, 30 noise sweeps) | `.options noopiter` | 11,052 iterations, 17.5 s | 4,992 iterations, 10.5 s |
| noise, ring stages (six runs of four sweeps), vtoi and pump | `.options noopiter` | 33 operating points in gmin stepping after 100 failed iterations each | the same points, straight into gmin stepping |
| pump fit, 4,242 time points | `.save` of its six vectors and `noopiter` | 12,453 iterations, 42.1 s | 12,352 iterations, 39.4 s (`.save` alone, side by side) |
| 21 loop-model runs | ring.osdi built once a bench, each controller once for its N | 21 openvaf and 21 iverilog runs | 1 and 17 |

Every operating point of these noise decks, and the one of the pump fit, fails its first 100 Newton iterations and then converges by dynamic gmin stepping. `noopiter` goes to gmin stepping at once and reaches the same point. Every `noise` command computes its own operating point again, so the reference-path deck had 60 of them.

The noise budget alone (`python model/noise.py --corner tt`), old and new side by side, took 167 s and 133 s, with every figure the same:

| part | before (s) | after (s) |
|---|---|---|
| reference path | 24.5 | 16.7 |
| ISF, both outputs | 119.1 | 101.5 |
| ring stages | 15.6 | 9.2 |
| vtoi | 2.8 | 2.4 |
| pump | 4.4 | 2.4 |
| total | 166.7 | 132.5 |

## Whole bench

BENCH_TABLE

## Tried and left out

- Pump fit with a larger step. At 40 ps the zero-charge offset moved from -5.3 to -13.5 ps and the edge time from 88 to 102 ps, and at 80 and 160 ps the fit failed. The 20 ps step stays.
- The loop model's steps. After lock the model takes about 42 time points a reference period, most of them through the injection pulse, where the ring bounds its step to a share of the pulse width. Before injection it takes 5. About half of a run's CPU goes into handing control between ngspice and the Icarus shim (1.3 million futex calls in a 34 us cold start of 305,000 iterations). The same deck with fixed codes took 35 us a time point against 60 us with the logic. Neither can be changed without changing the model.
- A shorter cold-start run. A lock counts only if lock stays high to the end of the run, so a shorter run would accept a lock that a longer one rejects.
- The ring fits. Each anchor is timed over every settled edge of its run, so a shorter window would change the fitted frequencies.
