# cml2cmos: slow divider into the comparator

## Failure

The first converter took 371 ps from the crossing of divp and divn to the crossing of div at tt, close to the 400 ps limit with the slow corner still to come.

## Cause

The 8.2 kohm and 7.8 kohm rppd divider behind each follower fed 8 um comparator gates with their Miller load, so the comparator input lagged divp - divn by about 100 ps at the crossing and reached its full swing only after some 400 ps.

## Fix

An 18 fF cap_cmim across each upper divider resistor passes the edge, and the comparator pair is 4 um wide. The delay was then 228 ps at tt and 355 ps at slow, and runs/divider.*.txt holds the present figures.
