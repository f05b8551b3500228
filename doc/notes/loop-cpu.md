# CI CPU time

The whole of CI should cost at most 200 CPU-minutes, so that a machine of 2 cores finishes within CI's 120 minutes. A clean-clone CI of 4083265 took 121 minutes on 8 cores and 478 CPU-minutes, the loop bench 84, 81 and 102 of them, starting 16 minutes into the run.

## What was cut

- The locked limits now list the loop and model rows first, so that signoff starts the longest runs at once.
- The loop bench makes one whole-deck run where it made two or three free runs and the ten cycles, each from zero (loop-one-run.md). The run stops after each div edge once the deck has started and goes on as soon as the divider's period holds, at 40 to 58 ns.
- The pump, ring and injlock decks use KLU, and the injlock deck saves only the vectors that its control block reads (block-bench-cpu.md).
- The model bench's ring fits start from the operating point and time only the edges after the ring's start-up mode, and the delay-line fit runs 11.5 ns instead of 18 ns. Its two pull maps of 20 pulses cost more than the one map of 7 pulses that they replace, so the model bench came out about as costly as before.

## Where it stands

A clean-clone CI of 2c0810e (`bash .ci/run`) was pinned to 6 of the 8 cores with taskset, while a second clean clone of the same commit ran on the other 2. It took 48 minutes of wall time and 254 CPU-minutes (249.5 user, 4.2 system), and ended in SIGNOFF OPEN with every failure on the pending list. The CPU of each bench below is what the command benches printed, and for the deck benches the time between each run's deck and its log, which is close to its CPU with one thread a run:

| bench | typical | slow | fast | CPU-minutes |
|---|---|---|---|---|
| loop | 37.6 | 36.0 | 43.9 | 117.5 |
| model | 15.8 | 16.1 | 18.6 | 50.5 |
| injlock | | | | 22.0 |
| pump, three corners and 20 samples at typical | | | | 17.2 |
| supply ramp | | | | 12.1 |
| divider | | | | 10.5 |
| dcdl | | | | 4.9 |
| ring | | | | 4.7 |
| polarity | 1.1 | 1.2 | 0.9 | 3.1 |
| bias, five runs | | | | 2.1 |
| logic | 0.6 | | | 0.6 |
| faults, four (the pump deck at three corners twice, the polarity bench, the logic bench) | | | | about 12 |

Of the loop bench's 37.6 minutes at typical, 20.9 are the whole-deck run (32,276 steps at 38.8 ms a step), 7.2 the settling run with its dcode walk, 5.0 the pull map of 20 pulses, and the rest the band search, the trims, the delay fits and the pump fit. The whole deck cost 36 to 51 ms a step across the three corners.

The second clean clone of 2c0810e, pinned to cores 0 and 1 with taskset so that signoff ran two benches at a time, took 116 minutes of wall time and 227 CPU-minutes (223.4 user, 4.0 system), and ended in the same SIGNOFF OPEN with the same 28 of 43 spec items passed. The loop bench took the same CPU as on the busy 6 cores (36.5, 37.7 and 42.7 minutes), and the rest of the run less, partly because only two issue helpers shared the other cores in its second half. A 2-core machine therefore finishes this CI within its 120 minutes, but only by 4 minutes, and the 200 CPU-minutes are not met. A clean clone of ef68144 (the same benches, with the settling run's code tidied) run alone on all 8 cores took 33 minutes of wall time and 180 CPU-minutes (176.8 user, 3.5 system), with the same SIGNOFF OPEN. The same work costs up to 40 % more CPU when other runs share the machine, so the total is not under 200 with any margin.

The cuts of this round were small. The settling run's fallback went from 60 to 50 cycles and its probe run went, which the walk's 24 cycles took back. The divider bench holds its old code bits late into the period it lets pass (13 % fewer iterations), the first two search runs of the injection bench end once they have the crossings they read (2 %), and the noise decks start their operating points in gmin stepping (about 20 s a model corner). The block benches save only what they read, which changed neither points nor iterations (block-bench-cpu.md, model-cpu.md).

## What it would take

At typical the whole deck's 32,000 steps are about 10,000 of start-up (to 51 ns), 4,800 of pull-in and 15,500 of the ten measured cycles at the 4.95 ps largest step. Device evaluation takes 82 % of a step, and the detector's and delay line's kit cells cost more than the divider's npn13G2 cells (loop-one-run.md). Two pull maps in the model bench and one in the loop bench repeat the same kind of ring-deck run, 330 ns in all at 9 ms a step. A start of the whole deck from an operating point would save the 9,000 steps, but ngspice finds none for it, and an .ic of the ring deck's operating point fails on the first step under uic. The pump's 20 mismatch samples and the three injlock corners are about a third of the rest.

The loop and model benches repeat each other's transistor fits at every corner: the band search and trims, a pull map at 4.0 GHz (the loop bench's 5 minutes and one of the model bench's two), the delay-line fit and the pump fit, about 12 CPU-minutes a corner. One set of fits shared by the two benches, and pull maps whose pulses come half a reference period apart instead of a whole one, are the next cuts in reach; both change figures that rows read, so each needs its own runs at every corner.
