# Runt at the injection switch

## Fault

The pulser forms a low pulse of five sg13g2_inv_1 delays in an sg13g2_nand3_1 and drives the gate of a 40 um switch under twenty ib_inj units through an inv_1, inv_2 and inv_4. The nand3_1 cannot pull the chain's input down inside that window, so the gate never reaches the rail and the switch conducts only partly. With the kit cells' schematic netlists the gate peaks at 0.69 V at typical. The kit cells are drawn, and their extracted layouts (capacitance only, devices with pre_layout=0) are faster, which narrows the window further.

The injection bench takes every kit cell from its extracted layout (doc/notes/injection-bench.md), judges the range as the shorter reach from zero pull and confirms lock 0.25 % below and above 32 f_ref. It gives the following at each corner (`signoff sim`, runs/injlock.*.txt). The ring locks on neither side at any corner, so injection_range and injection_lock are pending.

| corner | gate peak | width at vdd/2 | half-range of the pull | pull min, max | range from zero pull | slide a period at +-0.25 % |
|---|---|---|---|---|---|---|
| tt | 0.61 V | 14 ps | 10.0 ps | -8.3, 11.6 ps | 0.104 % | 28.8, 26.3 ps |
| slow | 0.60 V | 31 ps | 11.1 ps | -13.0, 9.2 ps | 0.114 % | 29.1, 26.8 ps |
| fast | 0.55 V | never crosses | 1.2 ps | -1.2, 1.3 ps | 0.014 % | 21.4, 21.2 ps |

The model, loop and polarity benches still run the kit cells' schematics, where the runt is higher and the pull reaches 0.49 % at typical, so their rows do not show the fault. The logic bench runs its alpha_slow_corner case at the injection bench's slow alpha (0.279). It meets the case, but with the pump record before the repair of doc/notes/pfd-div-edge.md it missed with 8 failed checks, as calibration then ran 55.7 us (runs/logic.txt).

A stronger final driver does not help, because the narrow pulse dies earlier in the heavier chain. The pulse must be wider, or the switch must see whole edges.

## Attempts that did not land

Each pulser below was run on the injection bench at every corner with extracted kit cells (`signoff sim`, beside other simulations on 8 cores). The eight-unit RC pulser and the sixteen-unit pair of switches met the range and locked on both sides at every corner, and both then broke rows of the loop and model benches that hold now. Their ilro netlists did not land and are not kept in the repository.

| pulser | gate peak, tt / slow / fast | range from zero pull, tt / slow / fast | lock at +-0.25 % |
|---|---|---|---|
| RC window (7.8 kohm, 10 fF) behind the nand3_1 and an inv_4, 6 units under 12 um | 0.65 / 0.46 / 0.74 V | 0.08 / 0.00 / 0.14 % | none |
| RC window (6.2 kohm, 10 fF), nand2_2 and inv_4, 6 units | 1.23 / 1.16 / 1.29 V | 0.28 / 0.27 / 0.28 % | not at tt, where the ring slid by 0.9 ps a period at -20 ps |
| RC window (5.2 kohm, 10 fF), nand2_2 and inv_2, inv_4, inv_8, 8 units under 16 um | 1.26 / 1.19 / 1.32 V | 0.38 / 0.39 / 0.37 % | all |
| as above with 10 units | 1.25 / 1.19 / 1.31 V | 0.48 / 0.52 / 0.47 % | alpha 1.7, not run further |
| two switches in series with an RC of 0.5 kohm and 4 fF in the closing edge, 12 units | 1.21 / 1.15 / 1.27 V | 0.31 / 0.38 / 0.25 % | missed at fast |
| two 64 um switches in series, each gate driven by one edge through an inv_2 and inv_8, 16 units | 1.20 / 1.15 / 1.26 V | 0.30 / 0.33 / 0.27 % | all |

With the eight-unit RC pulser the window was 90 to 135 ps at half current, and the pull rose slowly over most of the ring period and fell within an eighth of it. The model bench's map, 12 pulses on the schematic, read that sawtooth as one harmonic of 70 ps at typical, so alpha at the lock point was 1.77 where the pulses about it gave 0.66. The loop bench's settling run then stopped at typical with a NaN in an npn13G2 thermal node, twice, and at slow the model's tracking-polarity case held lock with the swapped pump as well as with the fitted one.

With the two series switches the window was 24 to 48 ps, and the model bench met every row that it meets now at typical and slow, but at fast the tracking-polarity case held lock with the swapped pump. In the loop bench at typical the map's two harmonics left a residual of 8.3 ps on a half-range of 25 ps and put the lock phase at 0.33 of a period, where the transistors locked at 0.10. After three pull-in cycles the ring still moved 6.2 ps in the cycle before the step, so lock and the spur missed, and model_agreement read 63.6 %. At slow the map put the lock phase at 0.89 and the transistors locked at 0.79, the ring moved 7.3 ps before the step, the spur read -20.5 dBc and model_agreement 23.1 %. The fast corner of the loop bench was not run to its end.

Both pulsers need a pull map that keeps the measured shape (a table of pulls against phase in place of the Fourier fit), as the RC pulser of doc/notes/pulser-tracking.md does. In every attempt the pulses delay the ring on average by 12 to 19 ps, so the negative side is the short one.
