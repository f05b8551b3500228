# npn13G2 above its vce rating

## Failure

The ramp bench (vcc up in 10 ns, vdd from 15 to 25 ns) finds npn13G2 devices above the model's vce_max of 1.6 V, 44 terminal pairs at typical, 70 at slow and 44 at fast (runs/ramp.*.txt). With vcc up in 20 ns and vdd from 30 to 40 ns, and the ilro before its wire-load update, it found 46 and 53 at typical and fast. The worst is ilro's cascode bias device xq53 at 2.48 V (typical) and 2.61 V (fast), then the spine tail xq6 at 2.38 V and the divider's emitter-follower tails near 2.1 V. They are tail and bias devices whose base lines are still low while vcc is up, so they carry the whole supply between collector and emitter until the bias cell starts about 15 ns after vdd. In operation (the ten transistor cycles of the loop bench at typical) two devices stay over, the cmlbuf pair xqp and xqn at 1.75 V.

## Cause

Every tail and current-mirror npn has its collector on a node that sits at vcc while the tail is off. The bias cell starts only after vdd, so the off state lasts as long as vcc leads vdd. The cmlbuf pair takes its base from the ring's taps, about 0.9 V under vcc, with its emitters one vbe lower.

## Fix

Not made yet. The tail devices need a cascode or a collector resistor that carries the supply while they are off, and the cmlbuf pair needs its common mode raised or a cascode. Raising the pair's common mode would starve the first divider cell's clock tail, which sits one vbe below its followers.

A cascode on vcc over the cmlbuf pair was tried. An off pair device's collector then sits one vbe under vcc instead of at vcc. In a deck of bias, a 300 mV tap clock at 13 GHz through 300 ohm, cmlbuf and the divider at N = 32 (outside signoff, schematic), the pair's largest vce fell from 1.76 V to 1.06 V at typical and was 1.14 V at fast, the cascodes took 0.82 V and 0.88 V, the divider counted 32, and the swing at ckp and ckn went from 290 mV to 274 mV at typical. But with it the operating point of the ring bench and of the loop bench's ring deck at typical no longer converged (Newton reported trouble in the bias cell's xqbg), which turns every ring run into a start from zero. The cascode was taken out again. It needs a cascode bias that the operating point can find, for example a base line a little under vcc, and the rows ramp_ratings_npn and loop_ratings stay pending with their figures.
