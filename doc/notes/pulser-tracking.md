# Pulse width from an RC delay

The pulser of five inverter delays gives a pulse of 49, 72 and 18 ps at typical, slow and fast, so the injected charge and α at the lock point follow the gate delays (α at the lock point 0.58 at typical on the injection bench with the kit cells' schematics). A pulser whose width is set by an rppd and cap_cmim delay was drawn and run on the injection bench, and it is not yet in ilro.

## The RC pulser

The pulse opens with the dly edge at d0 and closes when the same edge, delayed by an rppd (w = 1 um, l = 18.7 um, 4.9 kohm) and a 7.9 fF cap_cmim behind an sg13g2_inv_2 of its own, crosses the threshold of an sg13g2_nor2_1 whose other input is inj_en inverted. An sg13g2_nand2_2 joins d0 and that end, and an inv_2, inv_4 and inv_16 chain drives the gate of the 40 um switch under the twenty ib_inj units.

```
xu30 dlyn dly vdd vss sg13g2_inv_2
xu31 d0 dlyn vdd vss sg13g2_inv_2
xu32 dc dlyn vdd vss sg13g2_inv_2
xr31 dc dr vss rppd w=1e-6 l=18.7e-6
xc31 dr vss cap_cmim w=2.3e-6 l=2.3e-6
xu33 enn inj_en vdd vss sg13g2_inv_1
xu36 d5 dr enn vdd vss sg13g2_nor2_1
xu40 pn d0 d5 vdd vss sg13g2_nand2_2
xu41 p1 pn vdd vss sg13g2_inv_2
xu42 p2 p1 vdd vss sg13g2_inv_4
xu43 pulse p2 vdd vss sg13g2_inv_16
```

At 4.0 GHz the band search holds the stage delay near T0/8 at every corner, and ib_inj and the tail both follow 1/R_rsil, so a pulse of fixed width in time keeps the pull in step with the ring. The gate chain into the switch needs a window of about 110 ps at ss and 1.14 V, or the pulse does not reach the gate, so the pulse is 91 to 170 ps wide.

## Results on the injection bench

The injection bench on the ring of commit a7de68d with this pulser gave the following (schematic, `signoff sim` of the injection bench at each corner and at the four crossings of runs/crossing.txt, on a branch that did not land).

| corner | width (ps) | charge (fC) | peak pull (ps) | range (%) | α at the lock point |
|---|---|---|---|---|---|
| tt | 125 | 250 | 117.4 | 1.47 | 0.84 |
| slow | 157 | 214 | 117.6 | 1.47 | 1.09 |
| fast | 97 | 287 | 117.7 | 1.47 | 0.79 |
| ss_cold | 170 | 304 | 117.4 | 1.47 | 1.02 |
| ff_hot_low | 91 | 184 | 106.2 | 1.33 | 0.82 |
| ss_bcs | 105 | 190 | 120.3 | 1.50 | 0.75 |
| ff_wcs | 123 | 277 | 117.4 | 1.47 | 0.90 |

α at the lock point was read from two pulses 4 ps either side of the stable zero of the pull. It lies within 0.7 to 1.3 everywhere, and injection_range is met with margin.

## Why it is not in ilro yet

With this charge each pulse nearly resets the ring's phase, so the pull against the pulse phase is a sawtooth with a half-range of about half a ring period. The loop model and the loop bench fit the pull map with one harmonic, and the first harmonic of a sawtooth of slope s has slope 2s at its zero, so the model would run at α near 1.9 where the transistors run at 0.8 to 1.1. That breaks model_agreement and the lock planning of the loop bench. The pulser goes into ilro together with a pull map that keeps the measured shape (a table of pulls against phase in place of the Fourier fit).
