# dcdl: switched load over corners

## Failure

The first unit load was a 3 µm × 3 µm cap_cmim on an inv_4 node, switched at its bottom plate by a 1 µm sg13_lv_nmos to vss. The unit step was 7.1 ps at tt, 11.7 ps at slow and 4.4 ps at fast, a ratio of 2.66 between slow and fast. With that ratio a line that spans 500 ps at fast has an average step of 10.5 ps at slow, which leaves no room for the differential nonlinearity under the 12 ps limit. The off units also loaded the node: their floating bottom plate was pushed below vss on the first falling edge and clamped by the switch, so an off unit was far from free.

## Cause

The step follows the load over the drive current. Both move against the requirement: the inverter is about 2.2 times slower at slow than at fast, and cap_cmim is 10% larger at the slow (wcs) corner and 10% smaller at the fast (bcs) corner.

## Fix

Each unit is now an sg13_lv_nmos gate (source, drain and bulk at vss) behind an sg13_lv_pmos switch in series with the node, with a minimum nmos keeper that holds an off unit's gate at vss. The gate load does not move with the cap_cmim corners (±10%, against the drive), so the step ratio fell to 1.81 for the same switch. The pmos passes the falling edge, which is the one that delays the rising edge of dly, down to about |Vtp|, and an off unit's gate stays between the rails. The 96 µm² of load gate leaks, but only from nodes that are actively driven: the static current of the whole line is 18 nA at code 0 and 68 nA at code 1023 at tt, and about 0.1 µA at slow.

| load behind the switch, 16 units on inv_4 | 16-unit delay, slow | 16-unit delay, fast | ratio |
|---|---|---|---|
| cap_cmim 3 µm × 3 µm, nmos bottom switch (1 unit) | 11.7 ps | 4.4 ps | 2.66 |
| cap_cmim 3 µm × 3 µm, pmos series switch 2 µm | 214 ps | 94.8 ps | 2.26 |
| nmos gate 1.2 µm × 1 µm, pmos series switch 2 µm | 205 ps | 113 ps | 1.81 |
