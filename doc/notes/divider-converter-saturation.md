# cml2cmos: NaN in whole-chip transients (open)

## Failure

Whole-chip transients, and the divider bench with the real bias cell at the slow corner, stop with "Timestep too small" after the npn13G2 model reports a NaN to its temperature limiting. The first device named is xqb in cml2cmos, the unit copy that sets the comparator tail, and the failure comes while the bias lines are still rising. It depends on the step sequence: the same deck passed at one corner and stopped at another, and it stopped with trap, gear, KLU and a tighter reltol alike. xqb's collector sits on an lv pmos diode from vdd at 0.53 V, under its 0.89 V base, so the device runs saturated by 0.36 V.

## Attempted fix

The mirror was moved to vcc (an sg13_hv_pmos diode with a 5 kohm rppd above xqb's collector, so that xqb runs at a Vce near 1.1 V). In the deck of bias, cmlbuf, divider, cml2cmos, div4 and detector started from zero, the stop then came earlier (9 ns at fast, 13 ns at typical, against 122 ns before), again at xqb. The change was taken back. The cause is not found yet, so the slow-corner divider bench and the fast-corner supply-ramp rating run stay listed as misses.
