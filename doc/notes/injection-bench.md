# Injection locking bench

The injlock bench (benches/injlock.sp) runs bias, vtoi and ilro with the spine and its load, cmlbuf and its load, and a reference edge from a 50 ohm source with 100 ps edges through an sg13g2_inv_2 and the sg13g2_inv_1 that drives dly at the end of the delay line. Every code is a tie cell, chosen by 1 ohm and 1 Tohm selectors that the control block swaps, as in the ring bench.

benches/injlock.py runs the deck with every kit standard cell of the bench and of its blocks taken from the cell's extracted layout. It extracts them with `signoff extract` into its own run folder, puts them in place of the kit's definitions in the signoff netlist, and fails when a cell that is used has no extracted netlist. The kit's schematic netlists give the pulser a higher gate peak than its layouts (doc/notes/ring-pulser.md), and the specification asks for the range with the pulser extracted. The project's own blocks are not drawn yet and run from their schematics.

The delay line, refbuf and the three pfd flop clocks are left out. They only shape the dly edge, ahead of the pulser's own delay chain, but a 4 ns transient at tt took 27 s of CPU with them and 10.5 s without (two runs of a copy of the bench on the schematic, attempt 1), and the 8 ns pulse spacing needs about 230 ns of transient a corner.

## Method

1. With injection off, three short runs find the band and vctrl for 4.0 GHz: a band jump from band 22 at vctrl = 0.6 V, a second band step if the frequency is still more than 3% off, then secant steps on vctrl.
2. With injection on, one transient places a primer and 16 pulses 8 ns apart, each 1/16 of a ring period later in the ring's phase than the one before. Each pull moves the ring, so the pulses are placed during the run: the transient stops about half a period plus the pulse latency ahead of each pulse, a line through the twelve ring crossings before the stop gives the ring's phase, and the source edge is moved to put the pulse at the next phase. The primer gives the first measured pulse a predecessor 8 ns earlier, as in lock.
3. The pull of a pulse is the shift of the line before the next pulse against the line before this one, less whole periods, positive when the ring is delayed. Its phase is the time of the primer's peak at the switch gate, carried to each pulse by the source delay, after the last ring crossing, in ring periods. The peak is used because a runt may never reach vdd/2.
4. Two runs at 125 MHz detune the reference by +0.25% and -0.25% about 32 free-running periods. Each starts with its first pulse at the lock point that the response predicts and runs nine pulses.

In the run state tracking holds the ring's free-running frequency at 32 f_ref, where the mean pull is zero, so the range that counts reaches from zero pull both ways, and range_pct is the shorter of the two reaches.

Near the edge of the range the slope of the response is small, and a locked ring settles slowly. An unlocked ring near the edge moves further each period as its phase slides off the peak of the response, so lock is judged by a move under 2 ps that shrinks over the last three periods. A ring that has settled moves by less than the crossings resolve, so three moves under 0.25 ps also count as lock.

The largest time step is 3 ps in the first search run, where band 22 runs near 5.7 GHz at fast, 4 ps in the other two and 1/50 of the ring period (5 ps) after them.

| figure | meaning |
|---|---|
| peak_pull_ps | half-range (max - min)/2 of the 16 pulls |
| pull_max_ps, pull_min_ps | largest and smallest of the 16 pulls |
| range_pct | the shorter of pull_max_ps and -pull_min_ps over 32 free-running periods, in %, and zero when both pulls have one sign |
| gate_peak_v | peak of the primer at the switch gate |
| centre_ps | mean pull over the ring period (trapezoids between neighbouring phases), positive when a pulse delays the ring |
| mid_ps | middle of the pull range, (max + min)/2 |
| alpha | 2 pi peak_pull_ps / T0, the injection strength of a sine response with that peak |
| alpha_slope | largest slope of the response over chords of 0.04 to 0.2 ring periods, on the stable (rising) side |
| pulse_width_ps | width of the primer at the switch gate at vdd/2, printed only when the gate crosses vdd/2 |
| lock_plus, lock_minus | 1 when the phase of the ring at the pulse moved less than 2 ps over the last period and the move shrank over the last three periods, or when the last three moves were each under 0.25 ps |
| locked | 1 when both runs locked |
| walk_plus_ps, walk_minus_ps | largest phase excursion from the first pulse |
| drift_plus_ps, drift_minus_ps | phase move over the last period |
| icc_added_ua, idd_added_ua | ilro supply current in the +0.25% run less that with injection off |
| vce_max_v | largest vce of the injection units, the two cascodes and the cascode bias npn |
| lv_max_v | largest voltage on the switch drain |

The free-running frequency that puts the lock point in the middle of the range is N f_ref (1 + mid_ps/T_ref), and N f_ref (1 + centre_ps/T_ref) for the mean pull.

## Pulse placement

A fixed reference period cannot step the phase evenly. A period of 32 + 1/16 ring periods moves the phase by 16 ps a pulse, so a pull above 16 ps locks the ring to the train. A period of 32 + 7/16 ring periods left the sixteen pulses on only eight phases at tt with the attempt 6 cut (a copy of the bench, schematic), because each pull moves the phase of the next pulse, and no pulse fell between 0.76 and 1.04 of a period.

ngspice reports the first stop of the phase-response transient as "Too many iterations without convergence" and the later ones as "pause requested". The transient goes on from the stop, and the twelve crossings before it are evenly spaced.

## Pulses 2.1 ns apart

An earlier version of the bench placed 16 pulses 8.37 ring periods (2.1 ns) apart. Each pulse left a state that decayed over nanoseconds and added to the next one, so the pulls were overstated: attempt 6 gave a peak pull of 43.7 ps at tt there and 37.7 ps with pulses 8 ns apart (copies of the bench with the kit cells' schematics). In the confirming runs the first pulse, which follows a free run, moved the phase 4 to 6 ps away from the predicted lock point, and the later pulses brought it back (runs of the bench with the kit cells' schematics). The phase response therefore starts with a primer.

## CPU

With the kit cells extracted and nine pulses in each confirming run, one run takes 341 s of one thread at tt, 331 s at slow and 452 s at fast (runs/injlock.*.txt), with KLU and a .save of the fourteen vectors that the control block reads. The extraction takes a few seconds. With the kit cells' schematics and five pulses a confirming run it had taken 271, 432 and 492 s. With the sparse solver and every vector stored, the same runs had taken 597 s, 543 s and 686 s with the wire loads of doc/notes/ring-wire-loads.md, on a machine with a load average near 7.6 on 8 cores. With 3 fF a node the same runs had taken 489 s, 458 s and 618 s on a quieter machine, and 820 s at fast on a busier one.
