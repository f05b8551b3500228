# cml2cmos: NaN in whole-chip transients (closed)

Whole-chip transients, and the divider bench at the slow corner, stopped with "Timestep too small" after the npn13G2 model reported a NaN to its temperature limiting. The first device named was xqb in cml2cmos, whose base-collector junction is forward biased, so the cell was suspected. Moving its mirror to vcc made the stop come earlier, and that change was taken back.

## Cause

The time step, not the circuit. The npn13G2 carries the kit's self-heating, and Newton on its thermal node diverges when a step is long against the clock edges (see time-step-self-heating.md). With its largest step at period/8 (25 ps at 5 GHz), the divider bench at slow stopped at 18.07 ns and counted nothing. With self-heating off it counted, and with self-heating on and a largest step of period/40 it counted 16, 32 and 63.

## Fix

The divider bench takes a largest step of 1/50 of the input period (4 ps at 5 GHz). It counts 16, 32 and 63 at 5 GHz at every corner (`runs/divider.*.txt`). cml2cmos is unchanged.
