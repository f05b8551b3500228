# dcdl: bench run time

## Failure

With 5 ps steps over the whole transient, one code took about 2.1 s at tt, so 136 codes would have needed some 290 s at tt and more at slow, against a budget of 5 minutes a corner. With 20 ps steps the coarse steps scattered by about ±0.5 ps, and the fine span moved by 0.7 ps between two window settings, against fine steps under 2 ps. Every code's operating point also needed dynamic gmin stepping, about 0.46 s a code.

## Cause

The crossing of dly, an edge of about 30 ps, was interpolated between time points up to 20 ps apart, and the slow edges of the loaded nodes upstream were integrated with the same steps. The 20-stage inverter chain does not converge from zero in direct iteration.

## Fix

A PWL source with breakpoints every 5 ps over ±20 ps around the expected edge, moved by alter before each run, forces fine time points where dly crosses, and the coarse runs take 20 ps steps elsewhere. The expected edge is extrapolated from the last two codes, and a crossing found outside the window is run again with the window recentred. The reference edge and the eight fine codes are run with 5 ps steps throughout. A .nodeset gives the chain its levels with ref low and puts the select lines at mid-rail, so most codes converge directly (about 0.2 s). Repeated runs with different windows then agree within about 0.5 ps on the largest and smallest coarse step and within 3 ps on the span.
