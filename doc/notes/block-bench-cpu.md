# Block bench CPU time

Every block bench spends most of its CPU in device evaluation. ngspice reports the matrix load, which is the evaluation of the PSP, VBIC and r3_cmc models, as 75 to 91% of the analysis time, and the linear solve as most of the rest. The cost of a bench is therefore close to its number of Newton iterations, and that is its number of time points times three to four. Where a clock runs, the number of time points is set by the largest step of 1/50 of the clock period (time-step-self-heating.md), so a bench is cut by simulating fewer nanoseconds or by solving each point more cheaply.

The CPU time of one deck varies by up to a factor of two with the load that other work puts on the machine (the bias bench took 30 s for its three runs at tt in one record and 50 s in another, with the same deck). Comparisons below were therefore made by running the old and the new deck at the same time, one thread each, and the iteration counts are given with them.

## Where the time goes

Typical corner unless one is named, schematic, from `rusage all` at the end of each deck.

| bench | time points | iterations | what sets them |
|---|---|---|---|
| pump | 883 (151 rejected) | 3,948 | five 8 ns cycles at up to 160 ps a step, about 85 points a cycle in the pacer window, 1,553 OSDI devices of which 1,098 are in the three pfd copies |
| injlock | 47,187 | 189,491 | search 4,174 points, phase response 28,317, confirming runs 14,696, all at the 1/50 bound of 5 ps |
| ring | 11,172 | 47,225 | 19 transients of about ten ring periods at 50 points a period |
| divider | 17,533 | 60,152 | 58 ns at up to 4 ps, of which 17 ns pass before the count while the bias cell starts |
| ramp (slow) | 9,049 | 22,678 | 45 ns at 5 ps, a third of it with vdd down |
| dcdl (fast) | 21,082 | 81,998 | about 140 short runs, each from its own operating point (16,242 of the iterations) |
| bias | 24,226 | 48,829 | 1.2 us at up to 50 ps |

The pump bench also spends about 5 s reading the kit's model libraries and about 3 s on its operating point, which always needs gmin stepping.

## Solver and stored vectors

The pump, ring and injlock decks use KLU. In runs made side by side at tt, the pump bench went from 46 s to 38 s (KLU, and `noopiter` so that the operating point goes straight to gmin stepping, 276 iterations instead of 377), the ring bench from 109 s to 85 s, and the injection bench from 512 s to 415 s. Every figure of these benches is unchanged to its printed digits at all three corners.

The injection bench stores only the fourteen vectors that its control block reads. Its phase-response transient alone holds 28,000 points.

The dcdl and bias benches stay on the sparse solver. With KLU the dcdl operating points took 37,432 iterations instead of 16,242 and the run 127 s instead of 89 s, and the bias bench took about 20 s a run either way.

The high-end runs of the ring bench last ten periods of 1.45 times the low-end frequency instead of 1.3 times. The high end runs 1.51 to 1.63 times the low end over the corners, so every run still covers ten periods. Only swing_mv moves, by up to 0.04 mV, because the high-end swing is read over the shorter run.

## Tried and left out

- Pump pacer shaped as 1 - cos over whole periods, so that it starts and stops without a step: 5% more time points, and the offsets moved by up to 1.6 ps. The offsets depend on the placement of the steps at this level, so the pacer was left as it is.
- Ramp with vcc up in 3 ns and vdd from 5 to 15 ns: 22% fewer steps, but the faster vcc ramp lifted the vsb of ilro's band switches (xm1c3 to xm4c3) from 0.57 V to 1.32 V, so the ramp rate stays.
- Ramp in two runs, the vcc ramp with steps up to 50 ps (322 points) and the rest from an operating point with every circuit node held at its last value by `.ic`: all 6,072 pair maxima within 5.6 mV of the single run and the same 46 pairs over their rating at tt, and 23% fewer iterations at slow. But ngspice clears the row of each held node against every node in each operating-point iteration, and with 2,131 held nodes and 8,820 equations the 241 iterations of the held operating point took about 95 s, so the two runs were no faster than one. With `.nodeset` instead, the operating point fell through to source stepping (323 s), and with `uic` the first step failed in the bias cell's xqbg, whose internal nodes then start at 0 V.
- Divider from an operating point instead of the supply ramp, with div held at 0 V: the operating point still fails in the bias cell's xqbg (divider-start-up.md).

## Injection and pump benches

The first two search runs of the injection bench only read the fourth and tenth rising crossings of the ring, so they now end at 3.8 ns and 3.0 ns instead of 6 ns and 4.26 ns. The tenth crossing of the first run (band 22 at vctrl = 0.6 V) comes at 2.16 ns at tt, 3.11 ns at slow and 1.50 ns at fast, and that of the second run by 2.36 ns at every corner. Up to its end a shorter run takes exactly the steps of the longer one, so the crossings, and with them every figure, are the same to the last printed digit at all three corners. A run that shows fewer than eleven rising crossings is repeated at full length, which no corner needed. The third run keeps its length because the supply currents with injection off are averaged over it.

The old and the new deck were run side by side at each corner, one thread each, on a machine with a load average of 8 to 13. Seconds are user and system CPU of the whole signoff sim, except for the old deck at slow, which is ngspice's analysis time.

| corner | time points, old / new | iterations, old / new | CPU s, old / new |
|---|---|---|---|
| tt | 47,187 / 46,140 | 189,491 / 185,404 | 419 / 415 |
| slow | 47,215 / 46,168 | 181,195 / 177,819 | 350 / 328 |
| fast | 47,635 / 46,588 | 249,448 / 244,114 | 541 / 521 |

The new runs were recorded in runs/injlock.*.txt, which now hold the runs with the kit cells' extracted layouts (doc/notes/injection-bench.md). The cut is 2% of the iterations at every corner. The CPU times differ by 1% to 6%, which is within what the load alone moves them.

### Where the time goes now

Old deck, from `rusage all` after each part, schematic. The search of the new deck takes 3,127 time points at every corner.

| corner | search points / iterations | phase response | confirming runs |
|---|---|---|---|
| tt | 4,174 / 16,917 | 28,317 / 113,498 | 14,696 / 59,076 |
| slow | 4,174 / 15,308 | 28,367 / 108,769 | 14,674 / 57,118 |
| fast | 4,174 / 21,733 | 28,698 / 150,191 | 14,763 / 77,524 |

The phase response and the confirming runs stay at the t0/50 bound from start to end, and their length is the measurement itself: a primer and sixteen pulses at the 8 ns reference spacing, and two runs of five detuned reference periods. Fast is the costliest corner because Newton takes 5.2 iterations a point in its phase response against 4.0 at tt. Device evaluation is 81% of the analysis time at tt, the factorisation 8% and the solve 3%.

The pump bench is unchanged. At tt its 883 time points (151 rejected) and 3,948 iterations, of which 276 are in the operating point, took 36 to 46 s of analysis, and reading and expanding the netlist took another 4.7 to 6.4 s. Of the 732 accepted points, 107 lie in the warm-up cycle and 147 to 170 in each of the other four, of which 70 to 77 are in the pacer window. Each charge window needs its whole cycle, because the charge into vctrl still moves by about 1 fC between 1.9 ns and the end of the cycle after the pump has switched off (copy 2, tt). Every mismatch sample is a whole run of the same deck.

### Tried and left out

- Pump with a `.save` of only the fifteen vectors that its control block reads: the same 883 points and 3,948 iterations, and 51.0 s against 51.0 s of elapsed time side by side at tt, so the pump keeps saving every vector.
- Pump operating point with other homotopy settings, measured to the first transient points at tt: the default dynamic gmin stepping took 306 iterations, `gminfactor=100` 377, `gminsteps=0` (straight to source stepping) 512, and with `gminfactor=1000` both gmin methods failed and source stepping took 2,734.
- `stop when time` in place of a shorter first search run: ngspice then places a breakpoint at the stop time, which changes the steps around it (1,213 points instead of 1,210 in a small test deck), so the crossings would no longer be the same.

## Divider, supply-ramp, ring, dcdl and bias benches

The runs below were made with the old and the new deck side by side, one thread each, on a machine with a load of 7 to 15, so only the pairs can be compared. CPU is the user and system time of the whole `signoff sim` command, from `/usr/bin/time`, unless a row says otherwise.

### Divider bench

The deck now stores only the four vectors that its control block reads (div, divp, divn and out4). This leaves the time points and iterations unchanged (17,533 and 60,152 at tt) and took 306 s against 322 s of wall time in a pair at tt.

Most of the simulated time went into the output periods that are let pass after a code change. The old deck changed the bits 4 input periods after the counted edge. The divider takes up such a change in the period that is running, so the passed period ran at the new N. At tt, N = 16 was counted from 17.12 to 20.33 ns, the passed period lasted 32 input periods to 26.73 ns, N = 32 was counted to 33.13 ns, the passed period lasted 63 input periods to 45.73 ns, and N = 63 was counted to 58.33 ns. The passed periods held 95 of the 210 input periods after 17 ns.

The deck now holds the old bits until 4 input periods before the next output edge is due at the old N. From 32 to 63 the passed period then ends at the old N. At tt the bits change at 38.73 ns, the passed period ends at 39.53 ns, and N = 63 is counted to 52.13 ns. From 16 to 32 the change, 12 input periods into the period, is still taken up, and the passed period is 32 input periods long as before. The counted period still follows a whole passed period with the new bits static across it. Only the settling after the code change is shorter (20 and 4 input periods instead of 28 and 59), and more settling could only help the count.

| corner | time points | iterations | CPU | last counted edge |
|---|---|---|---|---|
| tt | 17,533 to 15,200 | 60,152 to 51,924 | 259 to 224 s | 58.3 to 52.1 ns |
| slow | 17,258 to 15,165 | 56,206 to 49,328 | 245 to 212 s | 58.2 to 52.0 ns |
| fast | 17,304 to 14,974 | 75,560 to 64,956 | 301 to 261 s | 57.6 to 51.4 ns |

An earlier pair at a load of 12 to 15, with the CPU of ngspice alone sampled from `ps` every 5 s, gave 245 to 198 s, 223 to 189 s and 315 to 250 s.

f_max_ghz is 5 and div4_ratio is 4 at every corner, before and after. The N = 63 period now reads 62.979, 62.941 and 62.999 input periods at tt, slow and fast (63.000, 63.000 and 63 before), and conv_delay_ps reads 224.39, 317.49 and 164.01 ps (221.96, 313.90 and 164.50 before). Both move because the counted period of 63 now follows a period of 32 instead of one of 63. The runs are the pairs build/new/divider4-CORNER and build/old/divider4-CORNER, and runs/divider.*.txt hold the new ones.

Holding the bits until 2 input periods before the due edge was also run. From 16 to 32 the change was still taken up, and at slow the run took 19,060 time points and 62,389 iterations, more than the deck before the change, so the hold stays at 4 input periods.

### Supply-ramp bench

The ramp bench was left as it is. It takes 9,049 time points and 23,525 iterations at tt, 81% of its time in device evaluation, and its 5 ps step is needed throughout, so only a shorter run would cut it. The raw files of the old deck at the three corners were read again up to earlier stop times:

| stop | pairs over rating, tt | slow | fast |
|---|---|---|---|
| 38 ns | 44 | 70 | 47 |
| 40 ns | 46 | 70 | 47 |
| 42 ns | 46 | 70 | 47 |
| 45 ns (the deck) | 46 | 70 | 47 |

The cmlbuf input pair (xcmlbuf.xqp and xqn) goes over its 1.6 V vce only at 43.1 and 43.7 ns at tt, once the ring runs at full swing. At 42 ns every count is still the same, but pairs keep rising by up to 0.27 V after 42 ns, and xpfd.xflopd.xp6 at fast ends 0.12 V under its vds limit at 45 ns. The window is therefore not shown to be long enough at any earlier stop, and the run keeps its 45 ns. These runs gave 46, 70 and 47 pairs over the rating (0, 0 and 1 of them lv or hv) with 1,238 rated devices. runs/ramp.*.txt, with 1,240 rated devices, were not taken again because the deck has not changed.

### Ring, dcdl and bias benches

Each of these decks now stores only the vectors that its control block reads. The time points, iterations and every printed figure are unchanged, and the CPU falls by about 2%, which is within the spread of the load.

| bench at tt | time points | iterations | before | after |
|---|---|---|---|---|
| ring | 11,172 | 47,225 | 417 s (wall) | 407 s (wall) |
| dcdl | 24,260 | 93,075 | 131.3 s | 128.6 s |
| bias, three runs | 72,675 | 146,553 | 74.1 s | 72.3 s |

The ring bench spends 4,326 of its iterations on the operating points of its 19 runs. Each run has its own band code or control voltage, so none of them can start from the operating point of another.
