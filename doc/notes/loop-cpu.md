# CI CPU time

The whole of CI should cost at most 200 CPU-minutes, so that a machine of 2 cores finishes within CI's 120 minutes. A clean-clone CI of 4083265 took 121 minutes on 8 cores and 478 CPU-minutes, the loop bench 84, 81 and 102 of them, starting 16 minutes into the run.

## What was cut

- The locked limits now list the loop and model rows first, so that signoff starts the longest runs at once.
- The loop bench makes one whole-deck run where it made two or three free runs and the ten cycles, each from zero (loop-one-run.md). The run stops after each div edge once the deck has started and goes on as soon as the divider's period holds, at 40 to 58 ns.
- The pump, ring and injlock decks use KLU, and the injlock deck saves only the vectors that its control block reads (block-bench-cpu.md).
- The model bench's ring fits start from the operating point and time only the edges after the ring's start-up mode, and the delay-line fit runs 11.5 ns instead of 18 ns. Its two pull maps of 20 pulses cost more than the one map of 7 pulses that they replace, so the model bench came out about as costly as before.

## Where it stands

A clean-clone CI of 743b4fc (`bash .ci/run`, 8 cores) took 62 minutes of wall time and 325 CPU-minutes (319.7 user, 5.5 system):

| bench | typical | slow | fast | CPU-minutes |
|---|---|---|---|---|
| loop | 47.7 | 45.3 | 57.4 | 150 |
| model | 18.2 | 18.2 | 22.3 | 59 |
| supply ramp | 5.5 | 5.0 | 6.6 | 17 |
| polarity | 1.3 | 1.4 | 1.4 | 4 |
| logic | 0.7 | | | 1 |
| ring, dcdl, divider, pump with 20 samples, injlock, bias, and the faults | | | | about 94, the rest of the total |

A clean-clone CI of c4f4ca7, with three pull-in cycles at every corner, took 63 minutes and 334 CPU-minutes, the loop bench 49.0, 46.9 and 56.0 of them. The whole deck cost 54, 50 and 72 ms a step at typical, slow and fast in that run, with every core busy, against 31 to 38 ms at typical with three or four runs on the machine. Of the loop bench's 48 minutes at typical, 29 are the whole-deck run (32,276 steps), 8.6 the settling run, 4.9 the pull map of 20 pulses, and 5.2 the band search, trims, delay fits and the pump fit.

## What it would take

At typical the whole deck's 32,000 steps are about 10,000 of start-up (to 51 ns), 4,800 of pull-in and 15,500 of the ten measured cycles at the 4.95 ps largest step. Device evaluation takes 82 % of a step, and the detector's and delay line's kit cells cost more than the divider's npn13G2 cells (loop-one-run.md). Two pull maps in the model bench and one in the loop bench repeat the same kind of ring-deck run, 330 ns in all at 9 ms a step. A start of the whole deck from an operating point would save the 9,000 steps, but ngspice finds none for it, and an .ic of the ring deck's operating point fails on the first step under uic. The pump's 20 mismatch samples and the three injlock corners are about a third of the rest.
