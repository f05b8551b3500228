# Half-steered tails: the first attempt

## Design

Each ring stage took six of its ten tail units on each side from vtoi's steered lines (tsw, tcc) and four from two fixed lines (tsf, tcf), which carry the mid-range split of four ib_ring units. The fixed lines came from an hv pmos mirror whose output gates sat behind an 8.1 Mohm rhigh and a 1 pF cap_cmim to vcc, a pole at 20 kHz. A pmos switch shorted the resistor while en was low and for 105, 115 and 83 ns after en rose at typical, slow and fast (the nand of en and en through 133 kohm and 1 pF). The steering core, its mirrors, cascodes and line diodes were four times the first cut's, and the input mirror xm0 to xm2 had 0.3 V of source degeneration. vtoi then drew 2.01 mA from vcc and 0.15 mA from vdd at typical, 5.2 mW against 0.86 mW. vtoi gained the ports en, tsf and tcf, and ilro tsf and tcf.

## Results on the blocks

| figure | typical | slow | fast |
|---|---|---|---|
| k over the bands | 0.564 to 0.634 /V | 0.626 to 0.728 /V | 0.480 to 0.547 /V |
| lowest and highest band | 1.26, 7.15 GHz | 0.80, 4.78 GHz | 1.98, 10.43 GHz |
| smallest overlap | 27.4 % | 26.3 % | 26.2 % |
| injection range | 0.451 % | 0.465 % | 0.263 % |
| fixed lines' error at 130 ns after en | 3.2e-5 | 2.4e-5 | 4.5e-5 |

These come from `signoff sim` of the ring and injection benches and from a start-up deck of bias and vtoi with the ring's tail units as loads, all on the schematic. The reach at vdd = 1.14 V was 13.1 to 16.5 % in bands 0 and 31 at slow. With 2 pF on the gate the fixed lines settled with a time constant of 8 ns through the switch and were still 0.4 % off at 60 ns at typical, which the transistor loop's free run saw as a drift of 450 ppm a reference period, so the capacitor became 1 pF.

A .noise of the tail lines in the ring bench's circuit at typical (band 22), split by device group and taken to jitter as the budget takes vtoi's part at α = 0.5, put vtoi at 7.09 ps with injection and 19.1 ps in fallback before and 2.44 and 6.93 ps after. The fixed current sources, the split pair, the npn core and the hv mirrors gave 1.08 to 1.20 ps each with injection, and the fixed lines 0.49 ps. The budget's own vtoi deck takes v(tsw, tcc) alone and leaves the fixed lines out.

The model bench on these cells (with a bias cell and a cmlbuf that were also tried and taken out, doc/notes/bias-crossings.md and doc/notes/npn-vce-rating.md) gave the following, each from `signoff sim` of the model bench at the corner.

| figure | typical | slow | fast | limit |
|---|---|---|---|---|
| jitter with injection | 4.12 ps | 4.94 ps | 4.71 ps | 5 ps |
| jitter in fallback | 9.09 ps | 12.05 ps | 8.08 ps | 10 ps |
| fallback crossover, worse band | 1.51 MHz | 1.46 MHz | 1.59 MHz | 0.7 to 1.5 MHz |
| fallback phase margin | 66.2° | 66.5° | 65.8° | at least 60° |
| peak through band steps | 1.0077 | 1.0074 | 1.0077 | at most 1.01 N f_ref |
| cold start, worst N | 22.2 µs | 22.2 µs | 27.2 µs | at most 30 µs |

The polarity case held at slow and fast, but at typical the swapped pump held lock too within the 20 µs after the detuning, because a tracking pulse moves the ring by k times its step on vint and k had fallen by a third. With 40 µs after the detuning the swapped pump lost lock at typical.

## Why it did not land

The transistor loop bench (`signoff sim` of the loop bench at each corner, same cells as the model runs) missed rows that are met today.

- At typical the ten cycles met every test (32 ring cycles in every reference cycle, 0.93 ps of drift before the step, moves of 10.0 ps and then 20.8 ps after the 20 ps step), but the settling run's fallback loop was still 225 ps off the reference after its 50 cycles, so lock was 0. The lower k lowers the fallback crossover, and the lag fell from 590 ps to 130 ps over those cycles. With 100 fallback cycles and the bias cell and cmlbuf of main, the loop bench at typical met lock (the fallback loop 88 ps off at the switch, 0.07 ps of drift before the step), model_agreement at 2.5 %, the spur at −50.7 dBc and power at 50.0 mW, with loop_ratings still at 2 pairs in cmlbuf (`signoff sim` of the loop bench at typical, 2,237 CPU-s, of which 528 s in the settling run and 1,253 s in the whole deck).
- At slow the ring still moved 9.8 ps in the cycle before the step. The pull map gave a lock phase of 0.54 and α = 1.54, the transistors settled toward 0.40 with α = 0.73, and the three pull-in cycles that the logic's first gated cycle leaves were too few. model_agreement read 81.6 % (met at 8.0 % today).
- At fast the ring moved 1.9 ps before the step, and model_agreement read 36.0 %, both pending today.

With 100 fallback cycles and the bias cell and cmlbuf of main, the loop bench at slow met lock (ring cycles 32 in every reference cycle), model_agreement at 11.6 %, the spur at −43.4 dBc and loop_ratings at 0 (`signoff sim` of the loop bench at slow). The failure at slow above therefore came with the bias cell and cmlbuf that were taken out, not with the tuning path alone. The fast corner, the model bench at every corner and a clean-clone CI have not been run on this set of cells, so it has not landed yet.
