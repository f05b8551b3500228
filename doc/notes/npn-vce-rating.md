# npn13G2 above its vce rating

## Failure

The ramp bench (vcc up in 10 ns, vdd from 15 to 25 ns) finds npn13G2 devices above the model's vce_max of 1.6 V, 44 terminal pairs at typical, 70 at slow and 44 at fast (runs/ramp.*.txt). With vcc up in 20 ns and vdd from 30 to 40 ns, and the ilro before its wire-load update, it found 46 and 53 at typical and fast. The worst is ilro's cascode bias device xq53 at 2.48 V (typical) and 2.61 V (fast), then the spine tail xq6 at 2.38 V and the divider's emitter-follower tails near 2.1 V. They are tail and bias devices whose base lines are still low while vcc is up, so they carry the whole supply between collector and emitter until the bias cell starts about 15 ns after vdd. In operation (the ten transistor cycles of the loop bench at typical) two devices stay over, the cmlbuf pair xqp and xqn at 1.75 V.

## Cause

Every tail and current-mirror npn has its collector on a node that sits at vcc while the tail is off. The bias cell starts only after vdd, so the off state lasts as long as vcc leads vdd. The cmlbuf pair takes its base from the ring's taps, about 0.9 V under vcc, with its emitters one vbe lower.

## Fix

Not made yet. The tail devices need a cascode or a collector resistor that carries the supply while they are off, and the cmlbuf pair needs its common mode raised or a cascode. Raising the pair's common mode would starve the first divider cell's clock tail, which sits one vbe below its followers.

A cascode on vcc over the cmlbuf pair was tried. An off pair device's collector then sits one vbe under vcc instead of at vcc. In a deck of bias, a 300 mV tap clock at 13 GHz through 300 ohm, cmlbuf and the divider at N = 32 (outside signoff, schematic), the pair's largest vce fell from 1.76 V to 1.06 V at typical and was 1.14 V at fast, the cascodes took 0.82 V and 0.88 V, the divider counted 32, and the swing at ckp and ckn went from 290 mV to 274 mV at typical. But with it the operating point of the ring bench and of the loop bench's ring deck at typical no longer converged (Newton reported trouble in the bias cell's xqbg), which turns every ring run into a start from zero. The cascode was taken out again. It needs a cascode bias that the operating point can find, for example a base line a little under vcc, and the rows ramp_ratings_npn and loop_ratings stay pending with their figures.

## A cascoded cmlbuf

A cmlbuf with an npn cascode on each collector of the pair was drawn and run (xqcp, xqcn), whose bases share a line kc about 0.11 V under vcc. kc comes from an rhigh divider (xrk1, xrk2, 10 uA) with 150 fF of cap_cmim to vcc, and it is never tied to vcc itself, because the operating point then fails (doc/notes/cmlbuf-cascode-bias.md). The loads stay on vcc, so the levels at ckp and ckn that the first div23 cell sees do not move. Each pair device then keeps its collector one vbe under kc, with its base-collector junction forward by about 0.1 V at the peak of the input, and each cascode's base-collector junction is forward by about 0.2 V at the low output.

The figures below come from a transient of the schematic, written for this change on a branch that did not land, in which the ring runs near 4.0 GHz and drives cmlbuf, which drives the divider at N = 32, over 36 to 44 ns of a start from zero. In that circuit the buffer before the cascodes gave 1.752 V at typical and 1.887 V at fast, as the loop bench's ten cycles did.

| corner | ring | xqp, xqn before | xqp, xqn after | xqcp, xqcn | largest npn vce in cmlbuf after | cmlbuf vcc current before, after |
|---|---|---|---|---|---|---|
| tt | 4.046 GHz | 1.752 V | 0.959 V | 0.888 V | 1.371 V (xqfps, follower source) | 796 uA, 804 uA |
| slow | 3.868 GHz | 1.534 V | 0.833 V | 0.781 V | 1.395 V (xqfps) | 541 uA, 549 uA |
| fast | 4.053 GHz | 1.887 V | 1.025 V | 0.950 V | 1.347 V (xqfns) | 1183 uA, 1193 uA |

No cmlbuf device is over its vce or veb rating in these runs. The differential swing at ckp and ckn fell from 634 to 622 mV at typical, 614 to 592 mV at slow and 638 to 629 mV at fast. On the ring of commit a7de68d the divider bench counted right at 5 GHz at every corner with the cascodes, and the ring bench found its operating point and gave its earlier figures within 0.02 % (signoff sim of both benches at each corner on a branch that did not land). It is not in ip/cmlbuf.sp. Together with a vtoi that steers six of each stage's ten tail units (doc/notes/tuning-path-attempt.md), the ring bench's operating point failed at slow (dynamic and true gmin stepping and source stepping, then the transient operating point, signoff sim of the ring bench at slow), with the rshunt and noopiter options as well, while each change alone converged at every corner. loop_ratings stays pending with the figures of the buffer without cascodes.
