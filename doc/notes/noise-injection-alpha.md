# α of the injection in the noise budget

The noise budget stated its injection rows at α = 0.5 for every corner, the value that the output-site formula gives for 20 ps of peak pull at 4.0 GHz. The loop does not lock at the peak of the pull. It locks where the pull map rises through its centre, and the maps of the model bench give α = 0.21 and 0.13 there at typical, 0.39 and 0.59 at slow and 0.14 and 0.18 at fast, at 2.0 and 4.0 GHz (runs/model.*.fits.json). The shaping was also a continuous high-pass with its corner at α f_ref/2π, which holds only for small α and passes less than the sampled loop near f_ref/2.

The budget now takes each output's α at the lock point from its map (or from a fits key `alpha_lock`) and shapes the ring side by |1 − z⁻¹|² / |1 − (1 − α) z⁻¹|² at the reference rate, with the injection instant's timing through the complement. On the recorded fits, from the schematic, this gives 18.0, 11.5 and 15.1 ps with injection at typical, slow and fast, where the former budget gave 7.61, 9.00 and 6.83 ps (runs/noise.*.txt, runs/model.*.txt). The line that printed the jitter at the injection bench's α, which is the α of the peak pull, is gone.

The model bench's `crossover_mhz` now stands beside `phase_margin_deg`. It is the crossover of the band with the smaller margin, which for this filter is also the band whose crossover lies farther from the margin's peak near 1.0 MHz.
