# Divider: program bits

## Failure

The first cell switched unit tails on and off with MOS switches on their bases to apply p and last_n. The simulation stopped with a time step too small on the bottom pair of the end-of-cycle gate in the last cell, whose emitters floated with the tail off. An off tail whose collector returned to the upper emitter level also held about 1.7 V across its collector and emitter, over the 1.6 V rating.

## Fix

Every tail now stays on. Each bit forces one follower output instead: an extra npn follower is wired onto the output, behind a 0.2 V series drop in the regular follower, and its base is pulled to vcc by an rhigh resistor while the bit is low. An sg13_hv_nmos on the bit pulls the base to 0.45 vcc while the bit is high, which keeps the reverse base-emitter voltage well under 1.6 V.
