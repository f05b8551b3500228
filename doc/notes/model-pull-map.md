# Pull map of the model

## Shape

The pull of one output injection against the ring's phase is not a sine. Measured with pulses 8 ns apart, it rises over about 0.7 of a ring period and falls back over the rest, steeply near the phase where the pulse meets the ring's own crossing. At typical and 4.0 GHz it rises from −28 ps at phase 0.65 to +49 ps at 0.42 and falls to +1 ps by 0.51. The chord of the rising side is about 110 ps a cycle, α ≈ 0.43, against α = 0.41 from the ten transistor cycles' step response. At 2.0 GHz the shape is the same, from −41 ps at 0.37 to +55 ps at 0.98.

A one-harmonic fit leaves a residual of more than 10 % of its half-range at both frequencies and every corner run so far, so the second harmonic is kept and the map takes 20 pulses. With two harmonics the residual is still 5 to 8 ps, because the steep fall needs more. The fitted slope at the lock phase then depends on where the fit's ripple falls. At typical and 4.0 GHz two sets of 20 pulses gave α = 0.37 (before the second run aimed its pulses at the gaps) and 0.13 at the lock phase, while a straight line through the pulses within an eighth of a cycle of it gave 0.31 (`alpha_local`). Over the three corners and both frequencies the lock value and the local one differ by up to a factor of 2.4 (doc/model.md). The bench prints all three (lock, peak and local) for each map. A form that follows the sawtooth (a periodic spline, or a line for each side) would read α more steadily than two harmonics.

The pulls move the phase of each later pulse by up to 0.16 of a period at 4.0 GHz, so the twelve pulses of the first run cluster and leave gaps of up to 0.3 of a period. The eight pulses of the second run are aimed at the middles of the widest gaps, with each reference edge placed from the pull that the one-harmonic map expects of the pulse before.

## Cold start at N = 22

The cold start at N = 22 lost injection lock at typical in CI while `runs/model.tt.txt` recorded it locked at 21.8 µs. The two runs differ in their fits file. The recorded fits were made with an earlier pump: its zero-charge offset was −13.8 ps and its modelled dn delay 359.1 ps, where the pump of f015b25 gives −5.3 ps and 350.6 ps. Everything else in the fits is the same to the last digit. A model run at N = 22 with the recorded fits locks at 21.83 µs, and with the fits of a model-bench run at 10915b6 it does not lock by 34 µs, as in CI.

With the fits of 10915b6, calibration ends at 19.52 µs with dcode 539, and the background trim moves dcode to 538 at 21.71 µs and to 537 at 23.90 µs. Throughout, div stays within ±6 ps of the buffered reference. The free ring runs 570 ppm above N f_ref, so the pull needed each reference period is about 7.3 ps. The first-cut map (five coefficients from seven pulses at 4.0 GHz, second harmonic 29.0 ps and first 24.6 ps, applied unscaled) has a local minimum of 7.29 ps at phase 0.07, and the injections sat on it, where the map's slope, and so α, is between −0.05 and 0.2. From 24.3 µs, 0.4 µs after the trim's second step, the needed pull fell below the minimum, the injection phase slid down the falling side from 0.07 to 0.95, and the ring settled on the map's other stable point at phase 0.75, about 120 ps later. div then lagged the buffered reference by 120 ps, outside inwin's ±75 ps, so four of eight inwin samples were missed and the logic went to fallback at 24.73 µs, 5.2 µs after calibration and 0.84 µs after the trim's second step. It relocked in fallback at 25.30 µs, which is no injection lock.

The cause lies in the model's pull map, not in the logic. The second harmonic that the seven pulses could not determine made a valley with no slope where the loop happened to settle. With maps of 20 pulses at 2.0 and 4.0 GHz, N = 22 taking the 2.0 GHz map scaled by 2.0/2.75, every N from 16 to 32 locks at typical (`runs/model.tt.txt`).
