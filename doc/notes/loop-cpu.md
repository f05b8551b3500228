# CI CPU time

The whole of CI should cost at most 200 CPU-minutes, so that a machine of 2 cores finishes within CI's 120 minutes. A clean-clone CI of 4083265 took 121 minutes on 8 cores and 478 CPU-minutes, the loop bench 84, 81 and 102 of them, starting 16 minutes into the run.

## What was cut

- The locked limits now list the loop and model rows first, so that signoff starts the longest runs at once.
- The loop bench makes one whole-deck run where it made two or three free runs and the ten cycles, each from zero (loop-one-run.md). The run stops after each div edge once the deck has started and goes on as soon as the divider's period holds, at 40 to 58 ns.
- The pump, ring and injlock decks use KLU, and the injlock deck saves only the vectors that its control block reads (block-bench-cpu.md).
- The model bench's ring fits start from the operating point and time only the edges after the ring's start-up mode, and the delay-line fit runs 11.5 ns instead of 18 ns. Its two pull maps of 20 pulses cost more than the one map of 7 pulses that they replace, so the model bench came out about as costly as before.

## Where it stands

A clean-clone CI of 2fe0a88 (`bash .ci/run`), run alone on all 8 cores, took 31.5 minutes of wall time and 159.1 CPU-minutes (155.9 user, 3.3 system) and ended in SIGNOFF OPEN, 28 of 43 spec items passed and every failure on the pending list. runs/ci-cpu.txt holds its CPU by bench and by corner, written by benches/cpu_record.py from the run folders: what the project's commands printed, and for the deck benches the time from each run's deck to its log, which is close to its CPU with one thread a run.

| bench | typical | slow | fast | CPU-minutes |
|---|---|---|---|---|
| loop | 24.7 | 24.1 | 29.8 | 78.5 |
| model | 7.0 | 7.3 | 8.1 | 22.5 |
| injlock | 4.4 | 4.0 | 5.6 | 14.1 |
| pump, three corners and 20 samples at typical | | | | 13.5 |
| supply ramp | 2.5 | 2.6 | 3.3 | 8.4 |
| divider | 2.0 | 2.0 | 2.5 | 6.5 |
| ring | 1.2 | 1.1 | 1.3 | 3.7 |
| dcdl | 1.1 | 1.3 | 1.0 | 3.4 |
| bias, five runs | | | | 1.2 |
| polarity | 0.2 | 0.2 | 0.2 | 0.6 |
| logic | 0.4 | | | 0.4 |
| faults, four | | | | 5.9 |
| benches and faults | | | | 158.6 |

Every loop and model figure that a row reads came out as in the CI of 2c0810e. Of the loop bench's 24.7 minutes at typical, 14.7 are the whole-deck run (32,276 steps), 4.6 the settling run and 3.0 the pull map of 20 pulses. At every corner the model bench read the 4.0 GHz map and the delay-line fit from the store and made the pump fit, which the loop bench reads at its end and the polarity bench at its start (fit_NAME_read in each bench's output).

A second clean clone, of 0cd68a0 (the same benches with the CPU record added), was pinned to 2 cores with taskset while three issue helpers ran their own simulations on the other 6. It took 84.2 minutes of wall time (5,051 s) and 163.4 CPU-minutes (160.1 user, 3.3 system), ended in the same SIGNOFF OPEN with 28 of 43 spec items and the faults 4 of 4, and so finished 36 minutes inside CI's 120. That leaves about 41 CPU-minutes under the 200 for the drawn ring's extracted runs. The earlier runs show how much the load of the machine moves these figures. A clean clone of 2c0810e pinned to 6 cores took 48 minutes and 254 CPU-minutes while a second clone of the same commit ran on the other 2 cores, which took 116 minutes of wall time and 227 CPU-minutes. A clean clone of ef68144 (the same benches) alone on 8 cores took 33 minutes and 180 CPU-minutes. The loop bench took 37.6, 36.0 and 43.9 CPU-minutes in the busy 6-core run against 24.7, 24.1 and 29.8 here, so the same work costs up to 40 % more CPU on a busy machine.

## Shared fits

The loop and model benches repeated each other's transistor fits at every corner. In the CI of 2c0810e both benches mapped the injection pull at N = 32 on the same band (21, 30 and 12 at typical, slow and fast), the model at a vctrl within 3 mV of the loop bench's trim, and the loop, model and polarity benches each ran the same delay-line and pump decks. Within one signoff run these fits are now made once a corner (model/store.py): the first bench that needs a fit makes it while it holds the fit's lock, and a bench that needs it meanwhile waits for the lock and reads the result. The store lies in signoff's own build folder, which each signoff run empties, and each fit is filed under a digest of the corner's header, the cells' netlist and the fitting code, so that a planted fault's cells or another corner never read another's fit. A bench that dies frees its lock and the next makes the fit itself; outside a signoff run each bench makes its own. Each bench prints fit_NAME_read, 1 where it read the fit and 0 where it made it.

The model bench's 4.0 GHz map is therefore the loop bench's: on the band that the loop bench's search finds and at the vctrl that its trim finds, where the model's own map stood on the band that its anchors pick and at the vctrl that its k pair gives. The bench prints that band and vctrl (fit_pull_band_4g, fit_pull_vctrl_4g_v). Its 2.0 GHz map, ring anchors and k pairs are its own.

In the CI of 2c0810e the parts that are now made once cost the model bench about 190 s (the 4.0 GHz map), 24 s and 43 s a corner, and the polarity bench its pump fit of about 45 s. The 4.0 GHz map that the model takes from the loop bench differs from its own in the figures that no row reads: at typical its centre is 6.33 ps where the model's own map gave 7.58 ps, and α at its lock point 0.267 against 0.129 (the model bench's output in the CI of 2fe0a88 against runs/model.tt.txt). The first CI of this change filed each bench's fits apart, because signoff heads each bench's netlist with a comment that names the bench, so the digest now leaves out comment lines.

## Tried and left out: pulses half a reference period apart

A pull map whose pulses come half a reference period apart costs half as much, but the pulls it reads are not the pulls of pulses a reference period apart. Run side by side at typical on the same operating points (outside signoff, schematic, the pull map alone):

| map | pulses apart | centre (ps) | half-range (ps) | α at the lock point | α at the peak | residual (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 4.0 GHz, band 21, vctrl 0.588 V | 8 ns | 5.79 | 37.25 | 0.338 | 0.834 | 3.60 | 192 |
| 4.0 GHz, band 21, vctrl 0.588 V | 4 ns | 9.75 | 42.43 | 0.342 | 0.974 | 6.56 | 102 |
| 2.0 GHz, band 6, vctrl 0.613 V | 8 ns | 5.79 | 47.25 | 0.208 | 0.501 | 6.01 | 106 |
| 2.0 GHz, band 6, vctrl 0.613 V | 4 ns | 7.50 | 46.76 | 0.239 | 0.510 | 4.98 | 58 |

At 4.0 GHz the closer pulses moved the map's centre by 4 ps and its half-range by 14 %, as the injection bench's pulses 2.1 ns apart overstated the pull (injection-bench.md): each pulse leaves a state that lasts some nanoseconds and adds to the next one. The loop bench places its first injection at the map's lock phase, which at fast already lies some 4 ps off the transistors', so the maps keep their pulses a reference period apart, as the product gives them. The first form of this change also left the reference high for half of 8 ns, so that each pulse ran into the next one's edge; the reference of such a map must fall halfway between its pulses.

## What it would take

At typical the whole deck's 32,000 steps are about 10,000 of start-up (to 51 ns), 4,800 of pull-in and 15,500 of the ten measured cycles at the 4.95 ps largest step. Device evaluation takes 82 % of a step, and the detector's and delay line's kit cells cost more than the divider's npn13G2 cells (loop-one-run.md). A start of the whole deck from an operating point would save the 9,000 steps, but ngspice finds none for it, and an .ic of the ring deck's operating point fails on the first step under uic. The pump's 20 mismatch samples and the three injlock corners are about a third of the rest.
