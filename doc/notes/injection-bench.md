# Injection locking bench

The injlock bench (benches/injlock.sp) runs bias, vtoi and ilro with the spine and its load, cmlbuf and its load, and the reference through 50 ohm with 100 ps edges, refbuf and the delay line at coarse code 64, fine 0, from tie cells. refbuf also drives three flop clocks and 30 fF for the pfd. Every code is a tie cell, chosen by 1 ohm and 1 Tohm selectors that the control block swaps, as in the ring bench.

## Method

1. With injection off, three short runs find the band and vctrl for 4.0 GHz: a band jump from band 22 at vctrl = 0.6 V, a second band step if the frequency is still more than 3% off, then secant steps on vctrl.
2. With injection on, one transient of 16 pulses, one every 8.37 ring periods, puts the pulses at stepped phases of the ring. The free-running period comes from the crossings before the first pulse. The pull of a pulse is the mean shift of the four ring crossings 3 to 7 periods after it against the line through the five crossings before it, positive when the ring is delayed.
3. Two runs at 125 MHz detune the reference by +0.25% and -0.25% about the centre of the response (the free-running 32 periods plus the mean of the largest and smallest pull). Each starts with its first pulse at the lock point that the response predicts and runs four pulses.

| figure | meaning |
|---|---|
| peak_pull_ps | half-range (max - min)/2 of the 16 pulls |
| range_pct | peak pull over the reference period (32 free-running periods plus the centre), in % |
| alpha | largest slope of the response over chords of 0.04 to 0.2 ring periods, on the stable (rising) side |
| pulse_width_ps | width of the first pulse at the switch gate, at vdd/2 |
| lock_plus, lock_minus | 1 when the phase of the ring at the pulse moved less than 2 ps over the last period |
| walk_plus_ps, walk_minus_ps | largest phase excursion from the first pulse |
| icc_added_ua, idd_added_ua | ilro supply current in the +0.25% run less that with injection off |
| vce_max_v | largest vce of the injection unit and its cascode |

## Caveat

The stepped run places pulses 2.1 ns apart to keep the bench near its CPU budget. For the cut that pulls on op1 (doc/notes/injection-attempts.md), pulses this close added to one another, and the stepped response overstated the pull at 125 MHz. The confirming runs are the deciding figures until a stepped run with pulses 8 ns apart has been compared with this one.
