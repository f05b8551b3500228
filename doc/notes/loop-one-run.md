# Loop bench: one whole-deck run

## Failure

The loop bench took 60 to 78 CPU-minutes a corner in the CI run of f015b25, three quarters of it in the whole transistor deck. Two or three free runs and the ten cycles each started from zero and spent about 36 ns (7,300 steps at the 4.95 ps largest step) on the start-up of the bias cell, the ring's tail lines and the divider. The free runs also trimmed vctrl on a ring that the divider modulates within its own cycle, so the trim moved by the window's place in that cycle.

## Start from an operating point

The ring deck (bias, vtoi, ilro, spine, cmlbuf and filter) has an operating point, which ngspice finds in 1.5 s. Its 855 node voltages were put on the whole deck as .ic lines. Under uic the first time point failed (timestep too small at xbias.xqbg), because the devices' internal nodes, which .ic cannot name, start at zero beside terminals at their operating point. Without uic the operating point of the whole deck was not found in 277 s of gmin and source stepping at typical, as loop-operating-point.md records. The whole deck therefore still starts from zero, but only once.

## Fix

The free window and the ten cycles are one run, driven through ngspice's pipe mode (model/spice.py, Session).

- The run stops at 30 ns and then after each div edge, until two div periods in a row differ by at most 3e-5. Each div period holds exactly N ring periods, so the divider's modulation of the ring drops out. Over 4 ns windows the ring's frequency wandered by ±4e-5 at typical, while consecutive div periods agreed within 2e-5 from 34 ns on.
- The reference period is set to the last div period, so that the free ring sits at N f_ref of its own reference and each injection pulls by nothing on average. This is where tracking leaves the product, because it takes its sign from the cycle after a gated one, where the ring has run free. A first run at typical held the ring at N f_ref (1 + centre/T_ref) instead, as the plan had it, and read a spur of −31.7 dBc over its settled cycles: injection then pulls the ring back by the centre (5.9 ps) every period, a sawtooth of 20 log10(f_out · centre) = −32.6 dBc. The trim error left is the drift of the div period (trim_delta). The reference lies within a few tenths of a percent of 125 MHz (reference_mhz).
- The first reference edge is placed so that the buffered reference meets a div edge, as a finished calibration leaves early balanced. dcode puts the first injection at the lock phase after the ring edge that the last div cycle foretells, and the fine residue of the code moves the reference edge. The delay of refbuf and the line comes from a probe deck of the two alone, loaded as the top level loads them, at the whole deck's largest step. In the first run at typical the plan took it from the settling run's probe instead, and the first injection landed 40 ps early. The settling run's 160 ps largest step lengthens the line: the same line at code 498 read 1669 ps at a 5 ps step and 1699 ps at 160 ps. The delay-line fit's own deck, with four lines on one source and no wire loads, reads 38 ps short.
- jamclk_ctrl drives dcode, hold, inj_en and track through d_cosim, from the run state of mode 0 that the bench's wrapper holds until the first reference edge (doc/logic.md). The preset dcode enters the wrapper from sources that the bench sets at the stop.
- The logic leaves out one injection in 16 at a pseudo-random edge. The wrapper puts the first gated edge on edge 13, and the run ends before it, so the ten cycles are the cycles between two gates of the product, with the pump on hold and no tracking pulse. The gated cycle and its tracking pulse are covered by the logic bench and the model.
- The pull-in before the step takes three cycles, the most that keep edge 13 past the run's end. The bench prints what α at the lock point of its map would ask for (lock_cycles_for_alpha), but in the clean-clone CI of 743b4fc the map's α read 1.02 at slow where the transistors' step read 0.58, and the two cycles that it asked for left the ring moving 1.45 ps in the cycle before the step. Lock needs the ring to move by under 1 ps there.
- The spur is taken over the cycles after the step from which the ring moves less than 1 ps a cycle, when two reference periods or more remain, and over the pull-in cycles otherwise. The last cycle ends at the stop, part of the way round the divider's modulation, so its move is left out of that choice.
- The judge measures the ring against the bench's reference period over N, not against N f_ref.

## Cost by block

Short runs of 4 ns from zero at typical (825 steps at 5 ps, outside signoff, schematic):

| deck | CPU a step |
|---|---|
| whole deck | 27 ms |
| divider chain with cmlbuf, cml2cmos, div4 and bias, clocked at 4 GHz | 9.6 ms |
| bias, refbuf, dcdl, pfd, pump and filter | 12.3 ms |
| ring deck (bias, vtoi, ilro, spine, cmlbuf), from the trim runs | 8 to 11 ms |

Device evaluation takes 82 % of the whole deck's time (18.3 of 22.3 s), at 2.65 Newton iterations a step. The detector's and the delay line's kit cells cost more than the divider's npn13G2 cells. Later in a run, with every block switching, the whole deck costs 31 to 35 ms a step at typical on this machine. XSPICE bridges make ngspice lower trtol to 1, which did not add steps in the typical runs, where nearly every step stays at the largest step.

## Settling run

With the pull map of 20 pulses and two harmonics, the settling run's tracking test failed at typical in the clean-clone CI of 743b4fc: early read late under both detunings, and vint rose by 28.8 µV a cycle under each. The detector leaves div about 90 ps behind ref at the end of the settling run's fallback at typical. When injection comes on, the behavioural ring falls to the nearer lock point, and the plan's lock point, with div at or ahead of the early flop's decision point (div 18 ps ahead of ref), lies close to half a ring period from there.

Three changes were run on the settling run alone at typical (outside signoff, schematic, band 21):

| settling run | div against ref, first and second detuning | early share | vint, µV a cycle | tracking test |
|---|---|---|---|---|
| two-harmonic map, div planned on ref (CI of 743b4fc) | 200 and 250 ps | 0 and 0 | 28.8 and 28.6 | missed |
| first harmonic only, div planned on ref | −1 and +33 ps | 0 and 0 | 28.9 and 28.7 | missed |
| first harmonic, div planned 33 ps ahead of ref, negative detuning first | 239 and 187 ps | 0 and 0 | 28.9 and 28.7 | passed on 0.13 µV a cycle |

That last form passed its test on a difference that the tracking pulses did not make, because early read late throughout. It also stopped at slow in the clean-clone CI of bd75a3a: half the two-harmonic map's range put the detuned ring outside what the first harmonic alone can pull, and the plan found no lock phase.

The settling run now walks dcode after the switch, as calibration does in the product. The deck runs in pipe mode, and dcode, inj_en, hold and track come from sources behind kit buffers that the bench sets at its stops, late in a reference cycle when ref and dly are low. The run goes through 50 cycles of fallback, then 24 cycles with injection on and the pump on hold while dcode walks, then 20 cycles under each detuning with tracking on. The detuning is half of what the first harmonic can take up on the narrower side of zero.

The walk aims div 18 ps ahead of ref, where the early flop decides. Three things were found while building it, in standalone settling runs at one corner each (outside signoff, schematic):

- Once hold is on, vctrl relaxes onto vint over about 100 ns. At typical it fell 1.5 mV with a time constant near 40 ns, which moves the ring by about 1.4e-3. The fallback loop is still pulling in after 50 cycles, and vint was rising by 1.3 mV a microsecond.
- The behavioural pulse pulls by up to half as much again as the map it is built from, and later. dly rises over tens of picoseconds, so the pulse lasts nearer the pulser's RC time constant (43 ps) than the 30 ps it was sized for. Where div would come to rest, foretold from the map's lock phase, read 7 to 18 ps ahead of where it came to rest.
- A ring resting near the end of its locking range slips when a move takes the injection past the pull's extreme. At typical a move of 62 ps (a quarter of a ring period) made div slip by a ring period, and at slow the ring slipped under the negative detuning once the relaxed vctrl had used up part of the range.

So the behavioural ring's detuning is a node that the bench sets at each stop from the steering voltage that vtoi gives, which holds the ring at N f_ref through the walk (the relaxation read −1,363 ppm at typical and −997 ppm at fast by the end of the walk) and puts each half exactly its detuning away. The first move uses the map, and is limited to a fifth of a ring period toward the target. The ring then runs six cycles. Every three cycles after that, once the ring's phase at the injection moves by less than 0.03 of a period from one cycle to the next, dcode takes the measured lag, by at most a tenth of a ring period a move.

| corner | band | div after the walk | div under the negative / positive detuning | early share | vint, µV a cycle | tracking test |
|---|---|---|---|---|---|---|
| typical | 21 | −16.7 ps | +0.8 / −36.9 ps | 0 / 1 | +28.0 / −28.0 | passed |
| slow | 30 | −16.3 ps | +14.4 / −40.0 ps | 0 / 1 | +33.0 / −31.5 | passed, on the rerun at a quarter of the step |
| fast | 12 | −16.0 ps | +13.5 / −22.0 ps | 0 / 0.73 | +28.3 / −7.3 | passed |

At slow the npn13G2 thermal node of vtoi's stand-in tail load diverged on the 160 ps step some 90 ns into the first detuned half, in this form and in the one before it, and the bench's one rerun at a quarter of the step passed (437 s against 360 s for the first run). The test now asks that early reads early more often under the positive detuning than under the negative one, as well as that vint falls faster.
