# dcdl: steps at the segment boundaries

## Failure

With each segment's pmos switch driven straight from its decode gate (nor3_1 to nand3_1) and each binary bit from an inv_1, the coarse steps inside a segment were 6.4 to 6.8 ps at tt, but the steps where a segment came on and the binary units went off were 12.6, 17.5, 14.7 and 21.3 ps (codes 15 to 16, 31 to 32, 63 to 64 and 111 to 112).

## Cause

A switch channel couples its select line to the delay node. On every edge the line is kicked and recovers through its driver, which changes how much of the unit load the node sees. A segment of 16 units hung on one small gate, while a binary bit of one unit had an inv_1 of its own, so a segment unit weighed more than a binary unit. With about 1 pF of gate capacitance added to every select line, as a test, the boundary steps fell to 4.2 to 8.8 ps, which confirmed the cause.

## Fix

Each select line is driven in proportion to the units it switches: inv_1, inv_2, inv_4 and inv_8 for the binary bits of 1, 2, 4 and 8 units, and a buf_16 after each segment's decode gate. The pull-down width per unit is then the same (0.74 µm) on every line. The boundary steps came down to 6.9 to 7.2 ps at tt, against 6.4 to 6.8 ps inside a segment.
