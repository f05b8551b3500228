# npn13G2 above its vce rating

## Failure

The ramp bench (vcc up in 20 ns, vdd from 30 to 40 ns) finds npn13G2 devices above the model's vce_max of 1.6 V, 46 terminal pairs at typical and 53 at fast (runs/ramp.tt.txt, runs/ramp.fast.txt). The worst is ilro's cascode bias device xq53 at 2.49 V (typical) and 2.62 V (fast), then the spine tail xq6 at 2.38 V and the divider's emitter-follower tails near 2.1 V. They are tail and bias devices whose base lines are still low while vcc is up, so they carry the whole supply between collector and emitter until the bias cell starts about 15 ns after vdd. In operation (the ten transistor cycles of the loop bench at typical) two devices stay over, the cmlbuf pair xqp and xqn at 1.75 V.

## Cause

Every tail and current-mirror npn has its collector on a node that sits at vcc while the tail is off. The bias cell starts only after vdd, so the off state lasts as long as vcc leads vdd. The cmlbuf pair takes its base from the ring's taps, about 0.9 V under vcc, with its emitters one vbe lower.

## Fix

Not made yet. The tail devices need a cascode or a collector resistor that carries the supply while they are off, and the cmlbuf pair needs its common mode raised or a cascode. The rows ramp_ratings_npn and loop_ratings stay pending with these figures.
